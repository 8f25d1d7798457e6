* written by scripts/settle.py: each settled bench loads the state of its own supply, temperature and mode,
* and of the specification's corners or the crossings
.param state_temp = -1000
.param crossing = 0
.if (abs(vdd - 1.2) < 0.001 && abs(state_temp - (27)) < 0.01 && fast == 0 && crossing == 0)
.include $ROOT/benches/states/tt.ic
.elseif (abs(vdd - 1.08) < 0.001 && abs(state_temp - (-20)) < 0.01 && fast == 0 && crossing == 0)
.include $ROOT/benches/states/ss_cold.ic
.elseif (abs(vdd - 1.08) < 0.001 && abs(state_temp - (85)) < 0.01 && fast == 0 && crossing == 0)
.include $ROOT/benches/states/ss_hot.ic
.elseif (abs(vdd - 1.32) < 0.001 && abs(state_temp - (-20)) < 0.01 && fast == 0 && crossing == 0)
.include $ROOT/benches/states/ff_cold.ic
.elseif (abs(vdd - 1.2) < 0.001 && abs(state_temp - (85)) < 0.01 && fast == 0 && crossing == 0)
.include $ROOT/benches/states/tt_85c.ic
.elseif (abs(vdd - 1.32) < 0.001 && abs(state_temp - (85)) < 0.01 && fast == 0 && crossing == 1)
.include $ROOT/benches/states/ff_hot.ic
.elseif (abs(vdd - 1.08) < 0.001 && abs(state_temp - (85)) < 0.01 && fast == 0 && crossing == 1)
.include $ROOT/benches/states/ff_hot_low.ic
.else
.csparam state_stamp = -1
.endif
.control
* ngspice offers the temperature to the control language alone, so the deck is read again with it
alterparam state_temp = $temp
reset
if state_stamp < 0
  echo "Error: no settled state for this supply, temperature and mode; make settle writes them"
  quit
end
echo "state_stamp = $&state_stamp"
.endc
