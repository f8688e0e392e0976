fga and buffer testbench

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/bias.sp
.include ../../circuits/gm_bias.sp
.include ../../circuits/fga.sp
.include ../../circuits/buffer.sp

.param vdd=1.2
.param vin=0.665
.param atone=0.0265
.option method=gear reltol=1e-4

vddb vddb 0 {vdd}
vddg vddg 0 {vdd}
vddf vddf 0 {vdd}
vddo vddo 0 {vdd}

* iref, bandgap voltage over a kit rppd
vbg bg 0 0.6
vsen bg bgs 0
xrref bgs 0 0 rppd w=1u l=233.2u
fref vddb iref vsen 1
xbias vddb 0 iref vcm vcal vmid vpr nb pb bias
xgm vddg 0 ntail gm_bias

* input, two tones of atone peak differential each
vip inp 0 dc {vin} ac 0.5 sin({vin} {atone/2} 2.0meg 0 0 0) 
vin2 inp2 0 dc 0 sin(0 {atone/2} 2.1meg 0 0 0)
vim inm 0 dc {vin} ac -0.5 sin({vin} {-atone/2} 2.0meg 0 0 0)
vin3 inm2 0 dc 0 sin(0 {-atone/2} 2.1meg 0 0 0)
efp gp 0 vol='v(inp)+v(inp2)'
efm gm 0 vol='v(inm)+v(inm2)'

xfga vddf 0 gp gm fp fn ntail fga
xbuf vddo 0 fp fn outp outn nb buffer

* pad and comparator input load
cl1 outp 0 2p
cl2 outn 0 2p
cc1 outp 0 20f
cc2 outn 0 20f

.control
set num_threads=1
op
let ifga = -i(vddf)*1e6
let igm = -i(vddg)*1e6
let ibuf = -i(vddo)*1e6
let vfcm = (v(fp)+v(fn))/2
let vocm = (v(outp)+v(outn))/2
echo "gm_bias_supply_ua = $&igm"
echo "fga_supply_ua = $&ifga"
echo "buffer_supply_ua = $&ibuf"
echo "fga_out_cm = $&vfcm"
echo "buffer_out_cm = $&vocm"
echo "ntail = $&v(ntail)"

ac dec 40 100k 2g
let gf = db(v(fp)-v(fn))
let gb = db((v(outp)-v(outn))/(v(fp)-v(fn)))
let gch = db(v(outp)-v(outn))
meas ac fga_gain_db find gf at=2meg
meas ac buffer_gain_db find gb at=2meg
meas ac chain_gain_db find gch at=2meg
let gfn = gf - fga_gain_db
let gchn = gch - chain_gain_db
meas ac fga_f3db_hz when gfn=-3
meas ac fga_buffer_f3db_hz when gchn=-3
let gbn = gb - buffer_gain_db
meas ac buffer_f3db_hz when gbn=-3

tran 2n 11.001u 1u
let vd = v(outp)-v(outn)
* sink drain at the negative peak
meas tran sink_vds_min min v(outp)
set specwindow=rectangular
spec 1.9meg 2.2meg 100k vd
let mag = mag(vd)
let a3 = mag[0]
let a1 = mag[1]
let a2 = mag[2]
let a4 = mag[3]
let im3 = db(max(a3,a4)/min(a1,a2))
let apk = 1000*(a1+a2)/2
echo "tone_peak_mv = $&apk"
echo "im3_dbc = $&im3"
.endc
.end
