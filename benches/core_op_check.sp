.control
* the output common mode still moves at the end of a phase, so the held cmc is trimmed until the operating point
* puts the outputs at the common mode of the clocked stage; two secant steps from the captured level
let target_cm = (clocked_{$phase}_outp + clocked_{$phase}_outn) / 2
set target_cm = "$&target_cm"
op
let found_cm = (v(outp) + v(outn)) / 2
set found_cm = "$&found_cm"
repeat 2
  let trial = $hold_cmc + 0.002
  set trial_cmc = "$&trial"
  alter vhold_cmc dc = $trial_cmc
  op
  let slope = ((v(outp) + v(outn)) / 2 - $found_cm) / 0.002
  let trimmed = $hold_cmc + ($target_cm - $found_cm) / slope
  set hold_cmc = "$&trimmed"
  alter vhold_cmc dc = $hold_cmc
  op
  let found_cm = (v(outp) + v(outn)) / 2
  set found_cm = "$&found_cm"
end

* operating point against the clocked transient of the core
let found = vector(2)
let found[0] = v(outp)
let found[1] = v(outn)
let settled = vector(2)
let settled[0] = $settled_outp
let settled[1] = $settled_outn
let op_error = vecmax(abs(found - settled)) * 1e3
echo "op_error_{$phase}_mv = $&op_error"
if op_error > 5
  echo "Error: the operating point of phase $phase is $&op_error mV from the clocked transient"
end

* and against the clocked stage at the same instant
let op_xp = v(xcore.xp)
let op_xn = v(xcore.xn)
let op_cmc = v(xcore.cmc)
let op_outp = v(outp)
let op_outn = v(outn)
foreach node xp xn cmc outp outn
  let checked = op_{$node}
  let clocked = clocked_{$phase}_{$node}
  let apart_mv = abs(checked - clocked) * 1e3
  echo "level_{$phase}_{$node}_v = $&checked"
  echo "clocked_{$phase}_{$node}_v = $&clocked"
  if apart_mv > 50
    echo "Error: $node is $&apart_mv mV from the clocked stage in phase $phase"
  end
end
.endc
