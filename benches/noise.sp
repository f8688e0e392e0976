* bomgain noise: input-referred noise of bomgain_core at maximum gain

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bomgain_core.sp
.param vdd=1.2

* supply and reference current, 0.6 V over a kit rppd of 60 kOhm
vsupply vdd 0 {vdd}
vbandgap bg 0 0.6
vsense bg bgr 0
xrref bgr 0 0 rppd w=1u l=233.2u
fref 0 iref vsense 1

* differential source with noiseless 2 x 100 Ohm, common mode copied from vcm
ecm cm 0 vcm 0 1
vsig sp cm dc 0 ac 1
rsp sp inp 100 noisy=0
rsn cm inn 100 noisy=0

* gain control through 10 kOhm, noiseless as the source resistors
vcontrol vcs 0 0.8
rvc vcs vc 10k noisy=0

* logic held idle: code 128, no rounding, comparator off
vcal cal 0 0
vclk clk 0 0
ven comp_en 0 0
vrnd rnd 0 0
vb7 b7 0 {vdd}
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

xdut vdd 0 inp inn vcm outp outn vc iref clk cal comp_en rnd b7 b6 b5 b4 b3 b2 b1 b0 dec rst_n bomgain_core
cloadp outp 0 2p
cloadn outn 0 2p
cdec dec 0 5f
crst rst_n 0 5f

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
