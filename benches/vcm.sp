* bomgain vcm: common-mode output and its shift under a 1 uA load, bomgain_core

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bomgain_core.sp
.include core_fixture.sp
.param vdd=1.2

* inputs at vcm, gain control at mid range
ecm cm 0 vcm 0 1
rsp cm inp 100
rsn cm inn 100
vcontrol vcs 0 0.55
rvc vcs vc 10k

* load on the vcm pin
iload vcm 0 dc 0

.control
* results live in the constant plot, which every analysis can reach
let vcm_v = 0
let vcm_sink = 0
let vcm_source = 0
op
let const.vcm_v = v(vcm)
alter iload dc = 1u
op
let const.vcm_sink = v(vcm)
alter iload dc = -1u
op
let const.vcm_source = v(vcm)

setplot const
let shift_sink_mv = 1000 * abs(vcm_sink - vcm_v)
let shift_source_mv = 1000 * abs(vcm_source - vcm_v)
let vcm_load_shift_mv = shift_sink_mv
if shift_source_mv > shift_sink_mv
  let vcm_load_shift_mv = shift_source_mv
end
print vcm_v
print shift_sink_mv
print shift_source_mv
print vcm_load_shift_mv
.endc
.end
