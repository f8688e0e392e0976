* bomgain offset: input offset before calibration and DAC span, bomgain_core under mismatch

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bomgain_core.sp
.include core_fixture.sp
.param vdd=1.2

* differential dc input across 2 x 100 Ohm, common mode copied from vcm
ecm cm 0 vcm 0 1
vinp sp cm 0
einn sn cm sp cm -1
rsp sp inp 100
rsn sn inn 100

* maximum gain, with calibrate raised in the control section as while the search runs
vcontrol vcs 0 0.8
rvc vcs vc 10k

.control
* results live in the constant plot, which every analysis can reach
let supply_v = 0
let gain_dc = 0
let cross_mid = 0
let cross_top = 0
let cross_bottom = 0
op
let const.supply_v = v(vdd)
alter vcal dc = $&supply_v

* mid code: where the output crosses zero, and the slope there
dc vinp -20m 20m 0.025m
let vdiff_in = v(inp) - v(inn)
let vdiff_out = v(outp) - v(outn)
meas dc mid find vdiff_in when vdiff_out = 0 cross = 1
let const.cross_mid = mid
let in_low = mid - 0.5m
let in_high = mid + 0.5m
meas dc out_low find vdiff_out when vdiff_in = $&in_low
meas dc out_high find vdiff_out when vdiff_in = $&in_high
let const.gain_dc = (out_high - out_low) / 1m

* full scale up: code 255
alter vb6 dc = $&supply_v
alter vb5 dc = $&supply_v
alter vb4 dc = $&supply_v
alter vb3 dc = $&supply_v
alter vb2 dc = $&supply_v
alter vb1 dc = $&supply_v
alter vb0 dc = $&supply_v
dc vinp -40m 20m 0.05m
let vdiff_in = v(inp) - v(inn)
let vdiff_out = v(outp) - v(outn)
meas dc top find vdiff_in when vdiff_out = 0 cross = 1
let const.cross_top = top

* full scale down: code 0
alter vb7 dc = 0
alter vb6 dc = 0
alter vb5 dc = 0
alter vb4 dc = 0
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
dc vinp -20m 40m 0.05m
let vdiff_in = v(inp) - v(inn)
let vdiff_out = v(outp) - v(outn)
meas dc bottom find vdiff_in when vdiff_out = 0 cross = 1
let const.cross_bottom = bottom

setplot const
let input_offset_mv = 1000 * cross_mid
let offset_before_mv = 1000 * abs(cross_mid) * gain_dc
let span_up_mv = 1000 * (cross_mid - cross_top)
let span_down_mv = 1000 * (cross_bottom - cross_mid)
let dac_span_mv = (span_up_mv + span_down_mv) / 2 - abs(span_up_mv - span_down_mv) / 2
let dac_span_max_mv = (span_up_mv + span_down_mv) / 2 + abs(span_up_mv - span_down_mv) / 2
print gain_dc
print input_offset_mv
print offset_before_mv
print span_up_mv
print span_down_mv
print dac_span_mv
print dac_span_max_mv
.endc
.end
