chain on transistors: gain of bomgain_core at 2 MHz with vc at 0.55 V

* 2 x 100 Ohm differential source, common mode copied from vcm
ecm cm 0 vcm 0 1
vsigp sp cm dc 0 ac 0.5
vsign sn cm dc 0 ac 0.5 180
rsp sp inp 100
rsn sn inn 100

* gain control through 10 kOhm
vcontrol vcs 0 0.55
rvc vcs vc 10k

.control
ac lin 1 2e6 2e6
let transistor_gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
print transistor_gain_db
.endc
.end
