.subckt gain_control vdd vss vc cal vcal vmid nb pb bgp bgm bpm
* both control loops are closed here, the loop testbench opens them on the core
xcore vdd vss vc cal vcal vmid nb pb bgp bgm bpm xa xa xb xb gain_control_core
.ends gain_control

.subckt gain_control_core vdd vss vc cal vcal vmid nb pb bgp bgm bpm fba xa fbb xb

* vc divider
* 16 Mohm in all, so a 10 kohm source moves vc/2 by less than 0.07 %
xrd1 vc  vc2 vss rhigh w=0.5u l=250u b=9         $ two equal units for vc/2
xrd2 vc2 vss vss rhigh w=0.5u l=250u b=9
cvc2 vc2 vss 20f

* cal mux, drives only the amplifier gate
xmci  calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u
xmcip calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u
xmtn1 vc2  calb vsel vss sg13_lv_nmos w=1u l=0.5u $ long against leakage into the 4 Mohm tap
xmtp1 vc2  cal  vsel vdd sg13_lv_pmos w=1u l=0.5u
xmtn2 vct  cal  vsel vss sg13_lv_nmos w=1u l=0.5u
xmtp2 vct  calb vsel vdd sg13_lv_pmos w=1u l=0.5u

* tap source resistance
* the tap reaches the mux through the divider's own 4 Mohm, so the leakage into the amplifier gate drops the same in both modes
xrt1 vcal vct vss rhigh w=0.5u l=250u b=9
xrt2 vcal vct vss rhigh w=0.5u l=250u b=9

* loop a, v(xa) = vsel
xpa1 oa  vsel sa vdd sg13_lv_pmos w=16u l=4u     $ weak inversion for gain, body at vdd lifts sa
xpa2 dia fba  sa vdd sg13_lv_pmos w=16u l=4u
xpat sa  pb vdd vdd sg13_lv_pmos w=1.2u l=2u     $ 2 uA tail, 0.2 unit
xna1 dia dia na1 vss sg13_lv_nmos w=4u l=2u      $ self-cascode load for loop gain
xna3 na1 dia vss vss sg13_lv_nmos w=0.5u l=2u
xna2 oa dia na2 vss sg13_lv_nmos w=4u l=2u
xna4 na2 dia vss vss sg13_lv_nmos w=0.5u l=2u
xga  ga  oa vss vss sg13_lv_nmos w=4u l=2u ng=2     $ second stage, the follower alone loses 16 dB at 5 % of the tail
xla  ga  pb vdd vdd sg13_lv_pmos w=1.5u l=2u     $ quarter unit
xma  da  ga xa vss sg13_lv_nmos w=16u l=1u ng=2  $ follower
xcca ga  oa  cap_cmim w=26u l=26u                  $ 1 pf miller compensation

* loop b, v(xb) = vmid
xpb1 ob  vmid sb vdd sg13_lv_pmos w=16u l=4u
xpb2 dib fbb sb vdd sg13_lv_pmos w=16u l=4u
xpbt sb  pb vdd vdd sg13_lv_pmos w=1.2u l=2u
xnb1 dib dib nb1 vss sg13_lv_nmos w=4u l=2u
xnb3 nb1 dib vss vss sg13_lv_nmos w=0.5u l=2u
xnb2 ob dib nb2 vss sg13_lv_nmos w=4u l=2u
xnb4 nb2 dib vss vss sg13_lv_nmos w=0.5u l=2u
xgb  gb  ob vss vss sg13_lv_nmos w=4u l=2u ng=2     $ second stage, the follower alone loses 16 dB at 5 % of the tail
xlb  gb  pb vdd vdd sg13_lv_pmos w=1.5u l=2u
xmb  db  gb xb vss sg13_lv_nmos w=16u l=1u ng=2
xccb gb  ob  cap_cmim w=26u l=26u

* degenerated pair, the step vsel - vmid across 2 x 22.4k
* the tail limits the split, so x stops at about 0.59 whatever vc does
xrsa xa  ct vss rppd w=1u l=86.8u b=0              $ x = 0.555 at a 125 mV step
xrsb ct  xb vss rppd w=1u l=86.8u b=0
xtd  td  pb vdd vdd sg13_lv_pmos w=1.5u l=2.25u  $ a quarter unit, trimmed for a clamp near 0.59
xtq  td  gl tq  vss sg13_lv_nmos w=1u l=2u
xtn  tq  td vss vss sg13_lv_nmos w=2u l=8u ng=2  $ long, so td stays above ct up to the clamp at vdd
xtt  ct  td vss vss sg13_lv_nmos w=7u l=8u ng=7  $ 7 fingers on 2, 8.75 uA less the 2.5 uA from xlu

* tail diode drain held at ct
* ct falls to about 0.14 V at the low clamp, where a copy at a fixed drain voltage runs 10 % low
xlu  gl  pb vdd vdd sg13_lv_pmos w=1.5u l=2.1u    $ about a quarter unit, trimmed with xtd for the clamp
xls  gl  gl ct  vss sg13_lv_nmos w=1u l=2u       $ one finger of xtq at a quarter of its current, so tq = ct

* follower currents, ia = it + d and ib = it - d
xda  da  da vdd vdd sg13_lv_pmos w=6u l=2u
xdb  db  db vdd vdd sg13_lv_pmos w=6u l=2u

* nmos cascode line
xnd  nc  pb vdd vdd sg13_lv_pmos w=1.5u l=2u     $ quarter unit, the line only biases gates
xnc  nc  nc ncs vss sg13_lv_nmos w=0.5u l=2u     $ quarter width, so its vgs is the cascodes' own
xrnc ncs vss vss rppd w=1u l=389u b=0            $ 100k, bottom drains at about 0.25 V

* nmos forms of ia and ib, cascoded diodes
xca  ka  da vdd vdd sg13_lv_pmos w=6u l=2u
xka2 ka  nc ka1 vss sg13_lv_nmos w=2u l=2u
xka1 ka1 ka vss vss sg13_lv_nmos w=2u l=2u
xcb  kb  db vdd vdd sg13_lv_pmos w=6u l=2u
xkb2 kb  nc kb1 vss sg13_lv_nmos w=2u l=2u
xkb1 kb1 kb vss vss sg13_lv_nmos w=2u l=2u
xcn  kn  pb vdd vdd sg13_lv_pmos w=6u l=2u       $ ib again, since a cascoded copy of the plain nb diode runs 5 % low
xkn2 kn  nc kn1 vss sg13_lv_nmos w=2u l=2u
xkn1 kn1 kn vss vss sg13_lv_nmos w=2u l=2u

* bgp, ib + ia - ib'
xppu bgp pb vdd vdd sg13_lv_pmos w=6u l=2u
xppa bgp da vdd vdd sg13_lv_pmos w=6u l=2u
xpk2 bgp nc pk1 vss sg13_lv_nmos w=2u l=2u
xpk1 pk1 kb vss vss sg13_lv_nmos w=2u l=2u
xdp  bgp bgp dps vss sg13_lv_nmos w=2u l=2u      $ unit diode
xrdp dps vss vss rppd w=1u l=19.3u b=0           $ 5k degeneration

* bgm, ib + ib' - ia
xpmu bgm pb vdd vdd sg13_lv_pmos w=6u l=2u
xpmb bgm db vdd vdd sg13_lv_pmos w=6u l=2u
xmk2 bgm nc mk1 vss sg13_lv_nmos w=2u l=2u
xmk1 mk1 ka vss vss sg13_lv_nmos w=2u l=2u
xdm  bgm bgm dms vss sg13_lv_nmos w=2u l=2u      $ unit diode
xrdm dms vss vss rppd w=1u l=19.3u b=0           $ 5k degeneration

* bpm, ib + ib' - ia on the pmos side
xqn2 bpm nc qn1 vss sg13_lv_nmos w=2u l=2u
xqn1 qn1 kn vss vss sg13_lv_nmos w=2u l=2u
xqb2 bpm nc qb1 vss sg13_lv_nmos w=2u l=2u
xqb1 qb1 kb vss vss sg13_lv_nmos w=2u l=2u
xqa  bpm da vdd vdd sg13_lv_pmos w=6u l=2u
xdpm bpm bpm vdd vdd sg13_lv_pmos w=6u l=2u      $ unit diode

cbgp bgp vss 150f                                $ bgp runs to both vga stages and the dac
cbgm bgm vss 150f                                $ bgm runs to both vga stages
cbpm bpm vdd 150f                                $ bpm runs to both vga stages

.ends gain_control_core
