.subckt bias nbias ncas ocas pcas cmref fast vdd vss
* constant-gm core
xmc1 ng ng vss vss sg13_lv_nmos w=4u l=2u ng=1 $ long for matching
xmc2 pg ng rs vss sg13_lv_nmos w=16u l=2u ng=4 $ four times xmc1
xrs rs vss vss rppd w=1u l=40u $ sets gm of xmc1
xmc3 pg pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ about 1 uA/um, in saturation at 1.08 V
xmc4 ng pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ matches xmc3

* start-up
xms1 pg st vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ pulls pg low while the core is off
xms2 st ng vss vss sg13_lv_nmos w=4u l=0.5u ng=1 $ releases xms1 once ng rises
xms3 st vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 $ weak pull-up, under 1 uA

* fast select
xmi1 fast_b fast vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum inverter, static input
xmi2 fast_b fast vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum inverter

* nbias, tail and sinks
xmn1 nbias pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ copy of xmc3, 10 uA
xmn2 nf pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ fast leg
xmn3 nbias fast_b nf vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ switch, small drop in series with xmn2
xmn4 nbias nbias vss vss sg13_lv_nmos w=10u l=1u ng=2 $ 1 ua/um, low enough for the tail's vdsat at ss

* cmref, replica of one ota side at a sixteenth
* xmr1 copies the first-stage load current into a load replica, xmr3 copies the second
* stage from it, and cmref is the steered sink gate that balances that current
xmr1 o1r nbias vss vss sg13_lv_nmos w=5.62u l=1u ng=2 $ a quarter of the tail, over 16
xmr2 o1r o1r vdd vdd sg13_lv_pmos w=5u l=0.25u ng=1 $ one load device over 16
xmr3 cmref o1r vdd vdd sg13_lv_pmos w=13.75u l=0.25u ng=3 $ second-stage device over 16
xmr5 s11r cmref vss vss sg13_lv_nmos w=3u l=0.25u ng=1 $ sink over 16
xmr6 cmref ocas s11r vss sg13_lv_nmos w=15u l=0.5u ng=2 $ sink cascode over 16, so xmr5 sees the sink's drain voltage
xcr cmref vss cap_cmim w=26u l=26u $ 1 pF, holds cmref through the cmfb refresh

* pcas, drop of a load plus a cascode gate
xrpc vdd pq vss rhigh w=1u l=27u $ about 0.18 V at 5 uA; with xmq1's extra vsg, the drain room of the loads
xmq1 pcas pcas pq vdd sg13_lv_pmos w=3u l=0.5u ng=1 $ 5/3 of the cascode density, about 40 mv more vsg than xm5
xmq2 pcas ng vss vss sg13_lv_nmos w=2u l=2u ng=1 $ half of xmc1, 5 uA

* ncas current, its level is set by the replica in the ota
xmq3 ncas pg vdd vdd sg13_lv_pmos w=5u l=1u ng=1 $ half of xmc3, 5 uA into the ota's replica

* ocas, wide-swing cascode gate of the sinks
xmo1 ocas pg vdd vdd sg13_lv_pmos w=5u l=1u ng=1 $ half of xmc3, 5 uA
xmo2 ocas ocas vss vss sg13_lv_nmos w=0.5u l=1.7u ng=1 $ long, splits the sink stack's room between xm13 and the sinks

* wire loads
xwnbias nbias vss cparasitic c=10f
xwncas ncas vss cparasitic c=10f
xwocas ocas vss cparasitic c=10f
xwpcas pcas vss cparasitic c=10f
xwcmref cmref vss cparasitic c=10f
.ends
