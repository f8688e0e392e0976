* bomgain im3: two-tone intermodulation of bomgain_core at both ends of vc

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bomgain_core.sp
.include core_fixture.sp
.param vdd=1.2

* 2 x 100 Ohm differential source, common mode copied from vcm
ecm cm 0 vcm 0 1
.param tone=1m
vtone1p sp1 cm dc 0 ac 0.5 sin(0 {tone/2} 2.0e6)
vtone2p sp sp1 dc 0 sin(0 {tone/2} 2.1e6)
vtone1n sn1 cm dc 0 ac 0.5 180 sin(0 {-tone/2} 2.0e6)
vtone2n sn sn1 dc 0 sin(0 {-tone/2} 2.1e6)
rsp sp inp 100
rsn sn inn 100

* gain control through 10 kOhm
vcontrol vcs 0 0.8
rvc vcs vc 10k


.control
set wr_singlescale
set wr_vecnames
foreach control 0.3 0.8
  if $control < 0.5
    set record = im3_min.dat
  else
    set record = im3_max.dat
  end
  alter vcontrol dc = $control

  * input level for 100 mV peak per tone at the output
  ac lin 1 2e6 2e6
  let gain = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let level = 0.1 / gain
  alterparam tone = $&level
  reset
  alter vcontrol dc = $control

  tran 2n 12.5u 0 2n
  linearize v(outp) v(outn)
  let vout = v(outp) - v(outn)
  wrdata $record vout
end
.endc
.end
