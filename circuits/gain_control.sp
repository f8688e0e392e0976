.subckt gain_control vdd vss vc cal vcal vmid nb pb bgp bgm bpm
* both control loops are closed here, the loop testbench opens them on the core
xcore vdd vss vc cal vcal vmid nb pb bgp bgm bpm xa xa xb xb gain_control_core
.ends gain_control

.subckt gain_control_core vdd vss vc cal vcal vmid nb pb bgp bgm bpm fba xa fbb xb

* vc divider
xrd1 vc  vd2 vss rhigh w=0.5u l=33.2u b=9        $ 1.1 Mohm, three equal units for vc/3
xrd2 vd2 vc3 vss rhigh w=0.5u l=33.2u b=9        $ 1.1 Mohm
xrd3 vc3 vss vss rhigh w=0.5u l=33.2u b=9        $ 1.1 Mohm
cvc3 vc3 vss 20f                                 $ divider tap to the mux

* cal mux
xmci  calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u
xmcip calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u
xmtn1 vc3  calb vsel vss sg13_lv_nmos w=1u l=0.13u  $ nmos carries the low levels
xmtp1 vc3  cal  vsel vdd sg13_lv_pmos w=1u l=0.13u
xmtn2 vcal cal  vsel vss sg13_lv_nmos w=1u l=0.13u
xmtp2 vcal calb vsel vdd sg13_lv_pmos w=1u l=0.13u

* loop a, v(xa) = vsel, fba on the output side for negative feedback
xpa1 oa  fba  sa vdd sg13_lv_pmos w=16u l=4u     $ weak inversion for gain, body at vdd lifts sa
xpa2 dia vsel  sa vdd sg13_lv_pmos w=16u l=4u
xpat sa  pb vdd vdd sg13_lv_pmos w=1.2u l=2u     $ 2 uA tail, 0.2 unit
xna1 dia dia na1 vss sg13_lv_nmos w=4u l=2u      $ self-cascode load for loop gain
xna3 na1 dia vss vss sg13_lv_nmos w=0.5u l=2u
xna2 oa dia na2 vss sg13_lv_nmos w=4u l=2u
xna4 na2 dia vss vss sg13_lv_nmos w=0.5u l=2u
xma  da  oa xa vss sg13_lv_nmos w=16u l=1u ng=2 $ follower, wide for a low vgs under sa
xda  da  da vdd vdd sg13_lv_pmos w=2u l=2u       $ pmos diode carrying vsel/rs or vmid/rs
xrsa xa  vss vss rppd w=1u l=211.3u              $ rs = 54.4 kohm, trimmed for x = 0.56
cca  oa  vss 1p                                  $ dominant pole

* loop b, v(xb) = vmid
xpb1 ob  fbb  sb vdd sg13_lv_pmos w=16u l=4u     $ weak inversion for gain, body at vdd lifts sb
xpb2 dib vmid  sb vdd sg13_lv_pmos w=16u l=4u
xpbt sb  pb vdd vdd sg13_lv_pmos w=1.2u l=2u
xnb1 dib dib nb1 vss sg13_lv_nmos w=4u l=2u      $ self-cascode load for loop gain
xnb3 nb1 dib vss vss sg13_lv_nmos w=0.5u l=2u
xnb2 ob dib nb2 vss sg13_lv_nmos w=4u l=2u
xnb4 nb2 dib vss vss sg13_lv_nmos w=0.5u l=2u
xmb  db  ob xb vss sg13_lv_nmos w=16u l=1u ng=2 $ follower, wide for a low vgs under sa
xdb  db  db vdd vdd sg13_lv_pmos w=2u l=2u       $ pmos diode carrying vsel/rs or vmid/rs
xrsb xb  vss vss rppd w=1u l=211.3u              $ matches rs of loop a
ccb  ob  vss 1p                                  $ dominant pole

* currents into nmos form
* self-cascode pairs because a plain l=2u nmos copy moves 2 %/100 mV with its drain
xma1 ca  da vdd vdd sg13_lv_pmos w=2u l=2u       $ 1x copy
xqa1 ca  ca qa vss sg13_lv_nmos w=2u l=2u        $ self-cascode, upper half
xqa2 qa  ca vss vss sg13_lv_nmos w=0.5u l=2u     $ self-cascode, lower half
xmb1 cb  db vdd vdd sg13_lv_pmos w=2u l=2u       $ 1x copy
xqb1 cb  cb qb vss sg13_lv_nmos w=2u l=2u
xqb2 qb  cb vss vss sg13_lv_nmos w=0.5u l=2u

* bgp node, ib + 4 ia - 4 ib
xppu  bgp pb vdd vdd sg13_lv_pmos w=6u l=2u      $ unit ib
xppa  bgp da vdd vdd sg13_lv_pmos w=8u l=2u ng=4     $ 4x loop a
xrpb1 bgp cb rpb vss sg13_lv_nmos w=8u l=2u ng=4      $ 4x copy of loop b
xrpb2 rpb cb vss vss sg13_lv_nmos w=2u l=2u ng=4
xdp   bgp bgp vss vss sg13_lv_nmos w=2u l=2u     $ unit diode

* bgm node, ib + 4 ib - 4 ia
xpmu  bgm pb vdd vdd sg13_lv_pmos w=6u l=2u      $ unit ib
xpmb  bgm db vdd vdd sg13_lv_pmos w=8u l=2u ng=4     $ 4x loop b
xrma1 bgm ca rma vss sg13_lv_nmos w=8u l=2u ng=4      $ 4x copy of loop a
xrma2 rma ca vss vss sg13_lv_nmos w=2u l=2u ng=4
xdm   bgm bgm vss vss sg13_lv_nmos w=2u l=2u     $ unit diode

* bpm
xdpm  bpm bpm vdd vdd sg13_lv_pmos w=6u l=2u     $ unit diode
xcpm  bpm bgm vss vss sg13_lv_nmos w=2u l=2u     $ unit copy of bgm

cbgp bgp vss 150f                                $ bgp runs to both vga stages and the dac
cbgm bgm vss 150f                                $ bgm runs to both vga stages
cbpm bpm vdd 150f                                $ bpm runs to both vga stages

.ends gain_control_core
