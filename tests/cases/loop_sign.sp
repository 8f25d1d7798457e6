loop sign: an ideal one-pole loop through the margin code of the stability bench
.param sign=1

* gain of 1000 each side, 1 kohm and 159 pF at the output for a 1 MHz pole, a 10 kohm load
.subckt one_pole outp outn
eamp_p drive_p 0 outp 0 {-1000*sign}
ramp_p drive_p ota_outp 1k
camp_p ota_outp 0 159p
eamp_n drive_n 0 outn 0 {-1000*sign}
ramp_n drive_n ota_outn 1k
camp_n ota_outn 0 159p
.ends
xcore outp outn one_pole
rload_p outp 0 10k
rload_n outn 0 10k

vbreak_p xcore.ota_outp outp dc 0 ac 0
vbreak_n xcore.ota_outn outn dc 0 ac 0
ibreak_p 0 outp dc 0 ac 0
ibreak_n 0 outn dc 0 ac 0

.control
set phase = sample
.endc
.include $ROOT/benches/loop_gain.sp
.end
