* bomgain noise: input-referred noise of bomgain_core at maximum gain, and the noise at the latch

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bomgain_core.sp
.include core_fixture.sp
.param vdd=1.2

* differential source with noiseless 2 x 100 Ohm, common mode copied from vcm
ecm cm 0 vcm 0 1
vsig sp cm dc 0 ac 1
rsp sp inp 100 noisy=0
rsn cm inn 100 noisy=0

* gain control through 10 kOhm, noiseless as the source resistors
vcontrol vcs 0 0.8
rvc vcs vc 10k noisy=0

.control
let preamp_gain = 0
noise v(outp, outn) vsig lin 1 2e6 2e6 1
setplot noise1
let input_noise_nv = inoise_spectrum * 1e9
let output_noise_uv = onoise_spectrum * 1e6
print input_noise_nv
print output_noise_uv

* device summary for each block's share
set filetype=ascii
write noise.raw

* decision noise, calibrating with the comparator on and the latch in reset
* transient devices are silent, so this .noise figure stands in for the noise that the search sees
op
let supply_v = v(vdd)
alter vcal dc = $&supply_v
alter ven dc = $&supply_v
ac lin 1 1 1
let const.preamp_gain = mag((v(xdut.xcomparator.ap) - v(xdut.xcomparator.am)) / (v(outp) - v(outn)))
noise v(xdut.xcomparator.ap, xdut.xcomparator.am) vsig dec 20 1k 1g 1
* the integrated totals are the current plot after the analysis
let decision_noise_mv = 1000 * onoise_total
let decision_noise_out_mv = decision_noise_mv / const.preamp_gain
let decision_noise_voted_mv = 3 * decision_noise_out_mv / sqrt(9)
print const.preamp_gain
print decision_noise_mv
print decision_noise_out_mv
print decision_noise_voted_mv
.endc
.end
