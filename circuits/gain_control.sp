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

* loop a, v(xa) = vsel
xpa1 oa  vsel sa vdd sg13_lv_pmos w=2u l=2u     $ small w/l and body at vdd lift sa above oa
xpa2 dia fba  sa vdd sg13_lv_pmos w=2u l=2u
xpat sa  pb vdd vdd sg13_lv_pmos w=1.2u l=2u     $ 2 uA tail, 0.2 unit
xna1 dia dia na1 vss sg13_lv_nmos w=2u l=2u      $ self-cascode load for 40 dB loop gain
xna3 na1 dia vss vss sg13_lv_nmos w=0.5u l=2u
xna2 oa dia na2 vss sg13_lv_nmos w=2u l=2u
xna4 na2 dia vss vss sg13_lv_nmos w=0.5u l=2u
xma  xa  oa vdd vdd sg13_lv_pmos w=1u l=2u       $ vsel/rs, 1.7 to 4.5 uA, low w/l keeps oa low
xrsa xa  vss vss rppd w=1u l=231.3u              $ rs = 59.5 kohm, 4x the step resistor
cca  oa  vdd 1p                                  $ dominant pole

* loop b, v(xb) = vmid
xpb1 ob  vmid sb vdd sg13_lv_pmos w=2u l=2u
xpb2 dib fbb  sb vdd sg13_lv_pmos w=2u l=2u
xpbt sb  pb vdd vdd sg13_lv_pmos w=1.2u l=2u
xnb1 dib dib nb1 vss sg13_lv_nmos w=2u l=2u      $ self-cascode load for 40 dB loop gain
xnb3 nb1 dib vss vss sg13_lv_nmos w=0.5u l=2u
xnb2 ob dib nb2 vss sg13_lv_nmos w=2u l=2u
xnb4 nb2 dib vss vss sg13_lv_nmos w=0.5u l=2u
xmb  xb  ob vdd vdd sg13_lv_pmos w=1u l=2u       $ vmid/rs, 3.1 uA
xrsb xb  vss vss rppd w=1u l=231.3u              $ matches rs of loop a
ccb  ob  vdd 1p

* currents into nmos form
* self-cascode pairs because a plain l=2u nmos copy moves 2 %/100 mV with its drain
xma1 ca  oa vdd vdd sg13_lv_pmos w=1u l=2u       $ 1x copy of loop a
xqa1 ca  ca qa vss sg13_lv_nmos w=2u l=2u        $ self-cascode, upper half
xqa2 qa  ca vss vss sg13_lv_nmos w=0.5u l=2u     $ self-cascode, lower half
xmb1 cb  ob vdd vdd sg13_lv_pmos w=1u l=2u       $ 1x copy of loop b
xqb1 cb  cb qb vss sg13_lv_nmos w=2u l=2u
xqb2 qb  cb vss vss sg13_lv_nmos w=0.5u l=2u

* bgp node, ib + 4 ia - 4 ib
xppu  bgp pb vdd vdd sg13_lv_pmos w=6u l=2u      $ unit ib
xppa  bgp oa vdd vdd sg13_lv_pmos w=4u l=2u ng=4     $ 4x loop a
xrpb1 bgp cb rpb vss sg13_lv_nmos w=8u l=2u ng=4      $ 4x copy of loop b
xrpb2 rpb cb vss vss sg13_lv_nmos w=2u l=2u ng=4
xdp   bgp bgp vss vss sg13_lv_nmos w=2u l=2u     $ unit diode

* bgm node, ib + 4 ib - 4 ia
xpmu  bgm pb vdd vdd sg13_lv_pmos w=6u l=2u      $ unit ib
xpmb  bgm ob vdd vdd sg13_lv_pmos w=4u l=2u ng=4     $ 4x loop b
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
