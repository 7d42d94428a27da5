bolsterhold bootsw_ron: on-resistance of bh_bootsw late in a track at three input levels

* supply
Vdd vdd 0 {vdd}

* track clock through 50 Ohm and the channel's AND gate: 60 ns hold, then 40 ns track
Vcktrk cktrk_src 0 pwl(0 0 60n 0 60.2n {vdd} 100n {vdd} 100.2n 0)
Rcktrk cktrk_src cktrk 50
Rtrken vdd trken 50
Xtrk cktrk trken 0 0 vdd vdd trk sky130_fd_sc_hd__and2_1

* inputs at 0.6, 0.9 and 1.2 V through 1 Ohm
Vin1 in1_src 0 0.6
Vin2 in2_src 0 0.9
Vin3 in3_src 0 1.2
Rin1 in1_src vin1 1
Rin2 in2_src vin2 1
Rin3 in3_src vin3 1

* one switch a level, each loaded with the 3 pF of VHOLD and fed 20 uA through it once the track
* has started, so that the open switch never has to carry the current
Xsw1 vin1 vhold1 trk vdd 0 bh_bootsw
Xsw2 vin2 vhold2 trk vdd 0 bh_bootsw
Xsw3 vin3 vhold3 trk vdd 0 bh_bootsw
Chold1 vhold1 0 3p
Chold2 vhold2 0 3p
Chold3 vhold3 0 3p
Itest1 0 vhold1 pwl(0 0 70n 0 71n 20u)
Itest2 0 vhold2 pwl(0 0 70n 0 71n 20u)
Itest3 0 vhold3 pwl(0 0 70n 0 71n 20u)

.control
save v(vin1) v(vin2) v(vin3) v(vhold1) v(vhold2) v(vhold3)
tran 0.1n 100n
echo "bootsw_ron: run done, measuring"

* drop across each switch 35 ns into the track
let worst = 0
foreach level 1 2 3
  meas tran held find v(vhold$level) at=95n
  meas tran source find v(vin$level) at=95n
  let ron = (held - source) / 20u
  echo "switch at input $level: $&ron Ohm"
  if ron > worst
    let worst = ron
  end
end
echo "ron_max_ohm = $&worst"
.endc
.end
