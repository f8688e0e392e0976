.subckt por vdd vss nb vpr rst_n

* supply divider, trips near 1.0 V rising
* the top segment is shorted while the supply is good, so a dip must reach about 0.93 V to trip
xd1a vdd dt vss rhigh w=0.5u l=8.8u      ; 24k, sets the 40 mV hysteresis
xd1b dt dv vss rhigh w=0.5u l=101.5u     ; 276k
xd2 dv vss vss rhigh w=0.5u l=110u       ; 300k, 2 uA at 1.2 V
xdh dt okb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; shorts the 24k segment
cdv dv vss 20f                          ; divider tap run to the comparator

* comparator against vpr, tail from nb so it is dead until iref is there
xct ct nb vss vss sg13_lv_nmos w=0.4u l=2u ; fifth of a unit, 2 uA
xc1 c1 dv ct vss sg13_lv_nmos w=2u l=2u  ; long, low offset against the 40 mV window
xc2 c2 vpr ct vss sg13_lv_nmos w=2u l=2u
xc3 c1 c1 vdd vdd sg13_lv_pmos w=2u l=2u
xc4 c2 c1 vdd vdd sg13_lv_pmos w=2u l=2u
xci c2 okb vdd vss por_inv               ; okb low when the supply is above the trip

* iref detector
xid iok nb vss vss sg13_lv_nmos w=0.4u l=2u  ; 2 uA when iref is there
xiu iok vss vdd vdd sg13_lv_pmos w=0.15u l=20u ; weak pull-up, holds iok high without iref

* reference check
* vpr reads low while iref or the supply is still coming up, which the supply comparison alone takes for a good supply
* the nmos on vpr must sink more than the pull-up, which needs vpr within about 60 mV of its final 0.5 V
xru vdd rdy vss rhigh w=0.5u l=62u b=0         $ about 200k, works at any supply
xvd rdy vpr vss vss sg13_lv_nmos w=2u l=2u     $ unit on vpr

* release of the delay capacitor
xen okb iok rdy en vdd vss por_nor3

* 2 us delay, capacitor node held at vdd and then discharged by an nb copy
xdn vc nb vss vss sg13_lv_nmos w=0.2u l=2u   ; tenth of a unit, 1 uA
xrs vc en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; holds the capacitor at vdd until released
xcd vdd vc cap_cmim w=47u l=47u              ; 3.3 pF to vdd, so the node starts at vdd on power-up; falls 0.6 V in 2 us at 1 uA

* output
xs1 vc s1 vdd vss por_inv_slow
xs2 s1 s2 vdd vss por_inv
xs3 s2 rst_n vdd vss por_inv

.ends por

.subckt por_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; minimum
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum
.ends por_inv

.subckt por_inv_slow a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=2u  ; long, limits the crowbar current on the slow ramp
xn y a vss vss sg13_lv_nmos w=0.3u l=2u
.ends por_inv_slow

.subckt por_nor3 a b c y vdd vss
xpa m1 a vdd vdd sg13_lv_pmos w=1u l=0.13u  ; three in series
xpb m2 b m1 vdd sg13_lv_pmos w=1u l=0.13u
xpc y c m2 vdd sg13_lv_pmos w=1u l=0.13u
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
xnc y c vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends por_nor3

.subckt por_nor a b y vdd vss
xpa m a vdd vdd sg13_lv_pmos w=1u l=0.13u  ; two in series
xpb y b m vdd sg13_lv_pmos w=1u l=0.13u
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends por_nor
