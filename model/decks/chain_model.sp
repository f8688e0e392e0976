chain model: gain at 2 MHz with vc at 0.55 V, in the fixture of bomgain_core

.csparam vdd={vdd}
vsupply vdd 0 {vdd}

* logic held at code 128, no rounding, calibrate low
vcal cal 0 0
vrnd rnd 0 0
vb7 b7 0 {vdd}
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* 2 x 100 Ohm differential source, common mode copied from vcm
ecm cm 0 vcm 0 1
vsigp sp cm dc 0 ac 0.5
vsign sn cm dc 0 ac 0.5 180
rsp sp inp 100
rsn sn inn 100

* gain control through 10 kOhm
vcontrol vcs 0 0.55
rvc vcs vc 10k

nchain vdd 0 inp inn vcm outp outn vc cal b7 b6 b5 b4 b3 b2 b1 b0 rnd bomgain_chain
cloadp outp 0 2p
cloadn outn 0 2p

.control
ac lin 1 2e6 2e6
let model_gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
print model_gain_db
.endc
.end
