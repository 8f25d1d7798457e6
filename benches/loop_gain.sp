.control
* loop gain at the OTA outputs, by voltage and then current injection, in each mode
foreach mode dm cm
  strcmp differs $mode dm
  if $differs = 0
    alter @vbreak_n[acphase] = 180
    alter @ibreak_n[acphase] = 180
  else
    alter @vbreak_n[acphase] = 0
    alter @ibreak_n[acphase] = 0
  end
  alter @vbreak_p[acmag] = 1
  alter @vbreak_n[acmag] = 1
  alter @ibreak_p[acmag] = 0
  alter @ibreak_n[acmag] = 0
  ac dec 40 1k 10g
  let returned = -v(xcore.ota_outp) / v(outp)
  set voltage_plot = $curplot
  alter @vbreak_p[acmag] = 0
  alter @vbreak_n[acmag] = 0
  alter @ibreak_p[acmag] = 1
  alter @ibreak_n[acmag] = 1
  ac dec 40 1k 10g
  let current_ratio = -i(vbreak_p) / (i(vbreak_p) + 1)
  let loop = ({$voltage_plot}.returned * current_ratio - 1) / ({$voltage_plot}.returned + current_ratio + 2)
  alter @ibreak_p[acmag] = 0
  alter @ibreak_n[acmag] = 0

  * margin at the unity crossing
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  meas ac unity when loop_db=0 fall=1
  meas ac unity_deg find loop_deg at=unity
  let margin = 180 + unity_deg
  let unity_mhz = unity / 1e6
  let dc_db = loop_db[0]
  let dc_deg = loop_deg[0]
  echo "{$mode}_pm_{$phase}_deg = $&margin"
  echo "{$mode}_unity_{$phase}_mhz = $&unity_mhz"
  echo "{$mode}_dc_gain_{$phase}_db = $&dc_db"
  echo "{$mode}_dc_phase_{$phase}_deg = $&dc_deg"

  * a loop of the wrong sign starts near 180 deg and reads 90 deg too much margin
  if abs(dc_deg) > 60
    echo "Error: the $mode loop in phase $phase starts at $&dc_deg deg, so its feedback is not negative"
  end
  if margin < 0 | margin > 180
    echo "Error: the $mode margin in phase $phase is $&margin deg, outside 0 to 180 deg"
  end
end
.endc
