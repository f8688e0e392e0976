candidate vga1 with bled quads: stage map over the upper overdrive
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include ../../circuits/vga1_bled.sp
.include ../../circuits/vga2.sp
.param vdd=1.08 x=0.555 off=0.24 tone=0
.option method=gear reltol=1e-4

vsup vdd 0 {vdd}
vdd1 vdd vd1 0

* bias and gain control stand-ins, iref as 0.6 V over a kit rppd
vbgr bgr 0 0.6
vsense bgr bgs 0
xrref bgs 0 0 rppd w=1u l=233.2u b=0
fnb vdd nb vsense 1
fpb pb 0 vsense 1
fbgp vdd bgp vsense {1+x}
fbgm vdd bgm vsense {1-x}
fbpm bpm 0 vsense {1-x}
fvr vdd vr vsense 1
xnb nb nb 0 0 sg13_lv_nmos w=2u l=2u
xpb pb pb vdd vdd sg13_lv_pmos w=6u l=2u
xdbgp bgp bgp sbgp 0 sg13_lv_nmos w=2u l=2u
xrbgp sbgp 0 0 rppd w=1u l=19.19u b=0
xdbgm bgm bgm sbgm 0 sg13_lv_nmos w=2u l=2u
xrbgm sbgm 0 0 rppd w=1u l=19.19u b=0
xdbpm bpm bpm vdd vdd sg13_lv_pmos w=6u l=2u

* input common mode, the vcm replica's vgs (ten fingers at 10 uA) plus off, which sets a
xdvr vr vr 0 0 sg13_lv_nmos w=45u l=2u ng=10
evcm vcm 0 vol='v(vr)+off'

* two tones of tone peak differential each through 2 x 100 ohm
vt1p sp1 vcm dc 0 ac 0.5 sin(0 {tone/2} 2.0e6)
vt2p sp2 sp1 dc 0 sin(0 {tone/2} 2.1e6)
vt1n sn1 vcm dc 0 ac -0.5 sin(0 {-tone/2} 2.0e6)
vt2n sn2 sn1 dc 0 sin(0 {-tone/2} 2.1e6)
rsp sp2 inp 100
rsn sn2 inn 100

* the stage with vga2, the dac at mid code and the route as its loads
x1 vd1 0 inp inn o1p o1n bgp bgm bpm nb pb cm1 cm1 vga1_bled
x2 vdd 0 o1p o1n o2p o2n bgp bgm bpm nb pb vga2
idp o1p 0 20u
idn o1n 0 20u
cw1p o1p 0 100f
cw1n o1n 0 100f

* a second copy with its outputs shorted gives gm
x3 vdd 0 inp inn o3p o3n bgp bgm bpm nb pb cm3 cm3 vga1_bled
vsc o3p o3n 0
idp3 o3p 0 20u
idn3 o3n 0 20u

.control
set num_threads=1
set width=200
if $?temps
else
  set temps = ( 85 -20 )
end
let offs = vector(6)*0.02 + 0.20
let xs = vector(7)*0.185 - 0.555
let nx = 7
let gx = vector(7)
let lawfit = vector(7)
let amin = 0
let amax = 0
let gmx = 0
let idmax = 0
let idmin = 0
let im3 = 0
let hmin = 0
let rng = 0
let lawerr = 0
let gtop = 0
let gbot = 0
let i = 0
let mx = 0
let mg = 0
let slope = 0

foreach t $temps
  echo
  echo temperature $t
  echo off a_min a_max gm_ms idd_max_ua idd_min_ua gain_max_db gain_min_db range_db law_err_db im3_dbc worst_headroom_v worst_device
  foreach ov 0.20 0.22 0.24 0.26 0.28 0.30
    alterparam off=$ov
    alterparam tone=0

    * gain over x at 2 MHz, supply and gm at the ends
    let const.i = 0
    foreach xv -0.555 -0.37 -0.185 0 0.185 0.37 0.555
      alterparam x=$xv
      reset
      option temp=$t
      op
      if $xv = -0.555
        let const.idmin = i(vdd1)*1e6
        let const.amin = @n.x1.xg1.nsg13_lv_nmos[vgs]-@n.x1.xg1.nsg13_lv_nmos[vth]
      end
      if $xv = 0.555
        let const.idmax = i(vdd1)*1e6
        let const.amax = @n.x1.xg1.nsg13_lv_nmos[vgs]-@n.x1.xg1.nsg13_lv_nmos[vth]
      end
      ac lin 1 2e6 2e6
      let const.gx[const.i] = db(mag(v(o1p)-v(o1n)))
      if $xv = 0.555
        let const.gmx = mag(i(vsc))*1e3
      end
      let const.i = const.i + 1
    end
    setplot const
    * law error against the best straight line through the seven gains in x
    let mx = mean(xs)
    let mg = mean(gx)
    let slope = mean((xs-mx)*(gx-mg))/mean((xs-mx)*(xs-mx))
    let lawfit = mg + slope*(xs-mx)
    let lawerr = vecmax(abs(gx-lawfit))
    let gtop = gx[6]
    let gbot = gx[0]
    let rng = gtop-gbot

    * two tones of 119 mV peak a side at x = -0.555, im3 and the worst vds - vdsat
    alterparam x=-0.555
    alterparam tone=0.119
    reset
    option temp=$t
    save v(o1p) v(o1n) @n.x1.xg1.nsg13_lv_nmos[vds] @n.x1.xg1.nsg13_lv_nmos[vdss] @n.x1.xg2.nsg13_lv_nmos[vds] @n.x1.xg2.nsg13_lv_nmos[vdss] @n.x1.xg3.nsg13_lv_nmos[vds] @n.x1.xg3.nsg13_lv_nmos[vdss] @n.x1.xg4.nsg13_lv_nmos[vds] @n.x1.xg4.nsg13_lv_nmos[vdss] @n.x1.xcgp1.nsg13_lv_nmos[vds] @n.x1.xcgp1.nsg13_lv_nmos[vdss] @n.x1.xcgn1.nsg13_lv_nmos[vds] @n.x1.xcgn1.nsg13_lv_nmos[vdss] @n.x1.xl1.nsg13_lv_nmos[vds] @n.x1.xl1.nsg13_lv_nmos[vdss] @n.x1.xl2.nsg13_lv_nmos[vds] @n.x1.xl2.nsg13_lv_nmos[vdss] @n.x1.xl3.nsg13_lv_nmos[vds] @n.x1.xl3.nsg13_lv_nmos[vdss] @n.x1.xl4.nsg13_lv_nmos[vds] @n.x1.xl4.nsg13_lv_nmos[vdss] @n.x1.xclp.nsg13_lv_nmos[vds] @n.x1.xclp.nsg13_lv_nmos[vdss] @n.x1.xcln.nsg13_lv_nmos[vds] @n.x1.xcln.nsg13_lv_nmos[vdss] @n.x1.xpp.nsg13_lv_pmos[vds] @n.x1.xpp.nsg13_lv_pmos[vdss] @n.x1.xpn.nsg13_lv_pmos[vds] @n.x1.xpn.nsg13_lv_pmos[vdss] @n.x1.xbbp.nsg13_lv_pmos[vds] @n.x1.xbbp.nsg13_lv_pmos[vdss] @n.x1.xbbn.nsg13_lv_pmos[vds] @n.x1.xbbn.nsg13_lv_pmos[vdss] @n.x1.xbl.nsg13_lv_pmos[vds] @n.x1.xbl.nsg13_lv_pmos[vdss] @n.x1.xbk.nsg13_lv_pmos[vds] @n.x1.xbk.nsg13_lv_pmos[vdss] @n.x1.xff1.nsg13_lv_nmos[vds] @n.x1.xff1.nsg13_lv_nmos[vdss] @n.x1.xr1.nsg13_lv_nmos[vds] @n.x1.xr1.nsg13_lv_nmos[vdss] @n.x1.xcr.nsg13_lv_nmos[vds] @n.x1.xcr.nsg13_lv_nmos[vdss] @n.x1.xpd.nsg13_lv_pmos[vds] @n.x1.xpd.nsg13_lv_pmos[vdss]
    tran 5n 12.5u 2.5u 5n
    let hg12 = vecmin(abs(@n.x1.xg1.nsg13_lv_nmos[vds])-abs(@n.x1.xg1.nsg13_lv_nmos[vdss]))
    let h = hg12
    set hw = xg1
    foreach dv xg2 xg3 xg4 xcgp1 xcgn1 xl1 xl2 xl3 xl4 xclp xcln xff1 xr1 xcr
      let hd = vecmin(abs(@n.x1.{$dv}.nsg13_lv_nmos[vds])-abs(@n.x1.{$dv}.nsg13_lv_nmos[vdss]))
      if hd < h
        let h = hd
        set hw = $dv
      end
    end
    foreach dv xpp xpn xbbp xbbn xbl xbk xpd
      let hd = vecmin(abs(@n.x1.{$dv}.nsg13_lv_pmos[vds])-abs(@n.x1.{$dv}.nsg13_lv_pmos[vdss]))
      if hd < h
        let h = hd
        set hw = $dv
      end
    end
    let const.hmin = h
    linearize v(o1p) v(o1n)
    let v1 = v(o1p)-v(o1n)
    set specwindow=rectangular
    spec 1.9meg 2.2meg 100k v1
    let m1 = mag(v1)
    let const.im3 = db(max(m1[0],m1[3])/min(m1[1],m1[2]))
    setplot const
    echo $ov "$&amin" "$&amax" "$&gmx" "$&idmax" "$&idmin" "$&gtop" "$&gbot" "$&rng" "$&lawerr" "$&im3" "$&hmin" $hw
  end
end
.endc
.end
