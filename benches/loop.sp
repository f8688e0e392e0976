gain_control loop gain and phase margin

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bias.sp
.include ../circuits/gain_control.sp

.param vdd=1.2
.param vctl=0.3
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* iref, bandgap voltage over a kit rppd, one copy per bias block
vbg bg 0 0.6
vsen bg bgs 0
xrref bgs 0 0 rppd w=1u l=233.2u
fref1 vdd iref1 vsen 1
fref2 vdd iref2 vsen 1

vvc vcs 0 {vctl}
vcal cal 0 0

* loop a opened at the feedback input of its amplifier
xb1 vdd 0 iref1 vcm1 vcal1 vmid1 vpr1 nb1 pb1 bias
rvc1 vcs vc1 10k
xg1 vdd 0 vc1 cal vcal1 vmid1 nb1 pb1 bgp1 bgm1 bpm1 fba xa xb1x xb1x gain_control_core
vinja fba xa dc 0 ac 1

* loop b opened the same way
xb2 vdd 0 iref2 vcm2 vcal2 vmid2 vpr2 nb2 pb2 bias
rvc2 vcs vc2 10k
xg2 vdd 0 vc2 cal vcal2 vmid2 nb2 pb2 bgp2 bgm2 bpm2 xa2x xa2x fbb xb gain_control_core
vinjb fbb xb dc 0 ac 1

* forty unit nmos gates on bgp and bgm, twenty unit pmos gates on bpm
xlp1 ld bgp1 0 0 sg13_lv_nmos w=80u l=2u
xlm1 ld bgm1 0 0 sg13_lv_nmos w=80u l=2u
xlq1 lq bpm1 vdd vdd sg13_lv_pmos w=120u l=2u
xlp2 ld bgp2 0 0 sg13_lv_nmos w=80u l=2u
xlm2 ld bgm2 0 0 sg13_lv_nmos w=80u l=2u
xlq2 lq bpm2 vdd vdd sg13_lv_pmos w=120u l=2u
vld ld 0 0.6
vlq lq 0 0.6

.control
set num_threads=1
let pmmin = 360
let lgmin = 1000
foreach vcx 0.3 0.55 0.8
  alter vvc dc = $vcx
  ac dec 40 1 1g
  let ta = -v(xa)/v(fba)
  let tb = -v(xb)/v(fbb)
  let tadb = db(ta)
  let tbdb = db(tb)
  let taph = 180/PI*cph(ta)
  let tbph = 180/PI*cph(tb)
  meas ac fua when tadb=0
  meas ac pma find taph at=fua
  meas ac fub when tbdb=0
  meas ac pmb find tbph at=fub
  let pma = 180 + pma
  let pmb = 180 + pmb
  let lga = tadb[0]
  let lgb = tbdb[0]
  echo "vc $vcx: loop a gain $&lga dB, unity $&fua Hz, margin $&pma deg; loop b gain $&lgb dB, unity $&fub Hz, margin $&pmb deg"
  if pma < pmmin
    let pmmin = pma
  end
  if pmb < pmmin
    let pmmin = pmb
  end
  if lga < lgmin
    let lgmin = lga
  end
  if lgb < lgmin
    let lgmin = lgb
  end
  destroy all
end
echo "phase_margin_deg = $&pmmin"
echo "loop_gain_db = $&lgmin"
.endc
.end
