* bomgain input_cm: gain at vc = 0.8 V with the input common mode 25 mV either side of vcm

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bomgain_core.sp
.include core_fixture.sp
.param vdd=1.2

* 2 x 100 Ohm differential source, common mode from vcm plus a step
ecm cmref 0 vcm 0 1
vstep cmref cm dc 0
vsigp sp cm dc 0 ac 0.5
vsign sn cm dc 0 ac 0.5 180
rsp sp inp 100
rsn sn inn 100

* maximum gain through 10 kOhm
vcontrol vcs 0 0.8
rvc vcs vc 10k

.control
let gain_centre_db = 0
let gain_above_db = 0
let gain_below_db = 0

* vstep runs from cmref to cm, so a negative value raises the input
ac lin 1 2e6 2e6
let const.gain_centre_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
alter vstep dc = -0.025
ac lin 1 2e6 2e6
let const.gain_above_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
alter vstep dc = 0.025
ac lin 1 2e6 2e6
let const.gain_below_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))

setplot const
let input_cm_gain_shift_db = max(abs(gain_above_db - gain_centre_db), abs(gain_below_db - gain_centre_db))
print gain_centre_db
print gain_above_db
print gain_below_db
print input_cm_gain_shift_db
.endc
.end
