sampler gate stress through power-up and full-scale steps
.include $ROOT/netlist/sampler.sp
.include $ROOT/netlist/cap_array.sp
.include $ROOT/netlist/phase_driver.sp
.param vdd=1.2 vrefp=0.85 vrefn=0.35 vcm=0.6
.option method=gear reltol=1e-4

* supply ramp with the phases already running, so the bootstrap capacitors start empty
vsupply supply 0 pwl(0 0 50n {vdd})
rsupply supply vdd 1
vss vss 0 0
vrefp refp_source 0 dc {vrefp}
rrefp refp_source refp 10
vrefn refn_source 0 dc {vrefn}
rrefn refn_source refn 10

* ladder mid tap as its passive equivalent
xtap_high refp mid vss rhigh w=0.5u l=16u
xtap_low mid refn vss rhigh w=0.5u l=16u
xtap_decouple mid vss cap_cmim w=36u l=36u

* phases as logic outputs, 10 ms/s, 2.5 ns ticks, first sample at 10 ns
vp1 p1_logic 0 pulse(0 {vdd} 10n 100p 100p 47.4n 100n)
vp1e p1e_logic 0 pulse(0 {vdd} 7.5n 100p 100p 47.4n 100n)
vp2 p2_logic 0 pulse(0 {vdd} 60n 100p 100p 47.4n 100n)
vp2e p2e_logic 0 pulse(0 {vdd} 60n 100p 100p 44.9n 100n)
vlatch latch_logic 0 pulse(0 {vdd} 55n 100p 100p 52.4n 100n)
vinit init_logic 0 dc 0
xdrive p1_logic p1e_logic p2_logic p2e_logic latch_logic init_logic
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b latch init init_b vdd vss phase_driver

* input between the full-scale ends every sample, stepped late in p2
vinp inp_source 0 pulse(0.85 0.35 80n 100p 100p 99.9n 200n)
rinp inp_source inp 50
vinn inn_source 0 pulse(0.35 0.85 80n 100p 100p 99.9n 200n)
rinn inn_source inn 50

* ota outputs as their passive equivalent, a divider near mid-supply with the next stage's sampling capacitor
* no reference dac is placed, so csp and csn rest on the array in p2
xoutp_high vdd outp vss rhigh w=2u l=3u
xoutp_low outp vss vss rhigh w=2u l=3u
xoutp_next outp vss cap_cmim w=14u l=14u
xoutn_high vdd outn vss rhigh w=2u l=3u
xoutn_low outn vss vss rhigh w=2u l=3u
xoutn_next outn vss cap_cmim w=14u l=14u

xpos inp csp cfp xp outp outn mid refp refn p1 p1_b p1e p1e_b p2 p2_b init init_b vdd vss sampler
xneg inn csn cfn xn outn outp mid refp refn p1 p1_b p1e p1e_b p2 p2_b init init_b vdd vss sampler
xcaps csp cfp xp csn cfn xn cap_array

.control
tran 20p 1.12u 0 20p

* every sg13_lv device of one sampler as name, gate, source and drain
* a device missing here is not checked, so the table must follow the netlist
set devices = ( )
set devices = ( $devices xsample_s gate vin csb )
set devices = ( $devices xsample_f gate vin cfb )
set devices = ( $devices xcharge gate vdd top )
set devices = ( $devices xconnect hold top gate )
set devices = ( $devices xrelease gate top hold )
set devices = ( $devices xturnon p1 bottom hold )
set devices = ( $devices xtrack gate bottom hold )
set devices = ( $devices xbottom gate vin bottom )
set devices = ( $devices xprotect vdd discharge gate )
set devices = ( $devices xdischarge p1_b vss discharge )
set devices = ( $devices xanchor anchor vss bottom )
set devices = ( $devices xearly early_gate out x )
set devices = ( $devices xearly_copy vss out_cross x )
set devices = ( $devices xearly_balance early_gate out_cross out_cross )
set devices = ( $devices xecharge early_gate vdd early_top )
set devices = ( $devices xeconnect early_hold early_top early_gate )
set devices = ( $devices xerelease early_gate early_top early_hold )
set devices = ( $devices xeturnon p1e early_bottom early_hold )
set devices = ( $devices xetrack early_gate early_bottom early_hold )
set devices = ( $devices xebottom early_gate vrefp early_bottom )
set devices = ( $devices xeprotect vdd early_discharge early_gate )
set devices = ( $devices xedischarge p1e_b vss early_discharge )
set devices = ( $devices xeanchor early_anchor vss early_bottom )
set devices = ( $devices xflip flip_gate out cfb )
set devices = ( $devices xfcharge flip_gate vdd flip_top )
set devices = ( $devices xfconnect flip_hold flip_top flip_gate )
set devices = ( $devices xfrelease flip_gate flip_top flip_hold )
set devices = ( $devices xfturnon p2 flip_bottom flip_hold )
set devices = ( $devices xftrack flip_gate flip_bottom flip_hold )
set devices = ( $devices xfbottom flip_gate out flip_bottom )
set devices = ( $devices xfprotect vdd flip_discharge flip_gate )
set devices = ( $devices xfdischarge p2_b vss flip_discharge )
set devices = ( $devices xfanchor flip_anchor vss flip_bottom )
set devices = ( $devices xtie_n init mid x )
set devices = ( $devices xtie_p init_b mid x )
set devices = ( $devices xtie_high init_b vrefp tie_high )
set devices = ( $devices xtie_low init vrefn tie_low )

* side ports take the bench nets of each side, shared ports keep their names, the rest are internal
set ports = ( vin csb cfb x out out_cross vrefp vrefn )
set nets_pos = ( inp csp cfp xp outp outn refp refn )
set nets_neg = ( inn csn cfn xn outn outp refp refn )
set shared = ( mid p1 p1_b p1e p1e_b p2 p2_b init init_b vdd vss )

let peak_gate_v = 0
set worst_device = none
let checked = 0
let count = $#devices / 4
foreach side pos neg
  set nets = ( $nets_pos )
  strcmp other $side neg
  if $other = 0
    set nets = ( $nets_neg )
  end
  let i = 0
  while i < count
    let at = 4*i + 1
    set name = $devices[$&at]
    set resolved = ( )
    let j = 1
    while j < 4
      let at = 4*i + 1 + j
      set terminal = $devices[$&at]
      set node = x{$side}.$terminal
      let m = 0
      foreach port $ports
        let m = m + 1
        strcmp other $terminal $port
        if $other = 0
          set node = $nets[$&m]
        end
      end
      foreach port $shared
        strcmp other $terminal $port
        if $other = 0
          set node = $terminal
        end
      end
      set resolved = ( $resolved $node )
      let j = j + 1
    end
    let vgs_peak = vecmax(abs(v($resolved[1]) - v($resolved[2])))
    let vgd_peak = vecmax(abs(v($resolved[1]) - v($resolved[3])))
    if vgs_peak > peak_gate_v
      let peak_gate_v = vgs_peak
      set worst_device = x{$side}.$name
    end
    if vgd_peak > peak_gate_v
      let peak_gate_v = vgd_peak
      set worst_device = x{$side}.$name
    end
    let checked = checked + 1
    let i = i + 1
  end
end

print checked
print peak_gate_v
echo "worst_device = $worst_device"
.endc
.end
