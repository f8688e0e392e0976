.subckt comparator vdd vss inp inn clk en dec nb pb

* preamplifier enable
xie en enb vdd vss cmp_inv
xsw ps enb vdd vdd sg13_lv_pmos w=4u l=0.13u   ; series switch, a few mV drop at 20 uA

* pmos preamplifier, 20 uA
xpt pt pb ps vdd sg13_lv_pmos w=12u l=2u       ; two units, 20 uA
xpa am inp pt vdd sg13_lv_pmos w=128u l=2u ng=8 ; large area against offset, the 2 MHz pole leaves room for its capacitance
xpb ap inn pt vdd sg13_lv_pmos w=128u l=2u ng=8 ; same
xra am vss vss rppd w=1u l=231u                ; 60k, 0.5 V output common mode and a gain near 8
xrb ap vss vss rppd w=1u l=231u                ; same
cam am vss 10f                                 ; run to the latch
cap ap vss 10f                                 ; same
xcf am ap cap_cmim w=21u l=21u                 ; 0.66 pF across the 60k loads, 2 MHz pole against the chain's wideband noise

* strongarm latch, resets while clk is low
xlt tn clk vss vss sg13_lv_nmos w=4u l=0.13u   ; fast tail
xl1 x1 ap tn vss sg13_lv_nmos w=32u l=0.5u ng=2 ; wide and long against latch offset
xl2 x2 am tn vss sg13_lv_nmos w=32u l=0.5u ng=2 ; same
xl3 lm lp x1 vss sg13_lv_nmos w=2u l=0.3u   ; longer, its offset is only partly divided by the preamplifier
xl4 lp lm x2 vss sg13_lv_nmos w=2u l=0.3u   ; same
xl5 lm lp vdd vdd sg13_lv_pmos w=1u l=0.13u
xl6 lp lm vdd vdd sg13_lv_pmos w=1u l=0.13u
xr1 lm clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; reset
xr2 lp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xr3 x1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; reset of the internal nodes against memory
xr4 x2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* sr latch holds the decision through reset
* the latch nodes see only equal inverters, because a nand load that depends on the held state moved the trip by more than 0.5 mV
xb1 lm sm vdd vss cmp_inv
xb2 lp rm vdd vss cmp_inv
xn1 sm q qb vdd vss cmp_nor
xn2 rm qb q vdd vss cmp_nor
xo1 q qn vdd vss cmp_inv
xo2 qn dec vdd vss cmp_inv

.ends comparator

.subckt cmp_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; minimum
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum
.ends cmp_inv

.subckt cmp_nor a b y vdd vss
xpa m a vdd vdd sg13_lv_pmos w=1u l=0.13u  ; two in series
xpb y b m vdd sg13_lv_pmos w=1u l=0.13u
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends cmp_nor
