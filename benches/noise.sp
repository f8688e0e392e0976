* bomgain noise: input-referred noise of bomgain_core at maximum gain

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
noise v(outp, outn) vsig lin 1 2e6 2e6 1
setplot noise1
let input_noise_nv = inoise_spectrum * 1e9
let output_noise_uv = onoise_spectrum * 1e6
print input_noise_nv
print output_noise_uv

* device summary for each block's share
set filetype=ascii
write noise.raw
.endc
.end
