.subckt offset_dac vdd vss outp outn b7 b6 b5 b4 b3 b2 b1 b0 rnd bgp vcm nb pb

* replica gm quad, half a vga1 finger per device
* it runs at vga1's own gate level and density, since a tail at a fixed current tracked vga1's gm only to 20 % at cold
xq1 ra ua qs vss sg13_lv_nmos w=2.25u l=2u
xq2 ra la qs vss sg13_lv_nmos w=2.25u l=2u
xq3 rb ub qs vss sg13_lv_nmos w=2.25u l=2u
xq4 rb lb qs vss sg13_lv_nmos w=2.25u l=2u
xqs1 qs q1 vss rppd w=4u l=5.2u b=0          $ 1.4k in four units, vga1's density for the half fingers
xqs2 q1 q2 vss rppd w=4u l=5.2u b=0
xqs3 q2 q3 vss rppd w=4u l=5.2u b=0
xqs4 q3 vss vss rppd w=4u l=5.2u b=0

* drive, 67 mV as a unit current through two 3.35k halves, centred on vcm so the replica sits at vga1's own gate level
* the feeds' mismatch flows through the halves, so the drive current is kept at a full unit
xpr ua pb vdd vdd sg13_lv_pmos w=6u l=2u
xrd1 ua dm vss rppd w=1u l=12.9u b=0
xrd2 dm ub vss rppd w=1u l=12.9u b=0
xrbot dm vcm vss rppd w=1u l=3.9u b=0          $ ties the drive centre to vcm
xnd ub nb vss vss sg13_lv_nmos w=2u l=2u       $ returns the drive current, so vcm carries only the mismatch

* level-shift strings, vga1's VBG at an eighth of its current
xsna1 lb bgp sa1 vss sg13_lv_nmos w=2u l=2u  $ eighth sink, eight stacked units over eight 5k units
xsna2 sa1 bgp sa2 vss sg13_lv_nmos w=2u l=2u
xsna3 sa2 bgp sa3 vss sg13_lv_nmos w=2u l=2u
xsna4 sa3 bgp sa4 vss sg13_lv_nmos w=2u l=2u
xsna5 sa4 bgp sa5 vss sg13_lv_nmos w=2u l=2u
xsna6 sa5 bgp sa6 vss sg13_lv_nmos w=2u l=2u
xsna7 sa6 bgp sa7 vss sg13_lv_nmos w=2u l=2u
xsna8 sa7 bgp sna vss sg13_lv_nmos w=2u l=2u
xdna1 sna dna1 vss rppd w=1u l=19.3u b=0
xdna2 dna1 dna2 vss rppd w=1u l=19.3u b=0
xdna3 dna2 dna3 vss rppd w=1u l=19.3u b=0
xdna4 dna3 dna4 vss rppd w=1u l=19.3u b=0
xdna5 dna4 dna5 vss rppd w=1u l=19.3u b=0
xdna6 dna5 dna6 vss rppd w=1u l=19.3u b=0
xdna7 dna6 dna7 vss rppd w=1u l=19.3u b=0
xdna8 dna7 vss vss rppd w=1u l=19.3u b=0
xsnb1 la bgp sb1 vss sg13_lv_nmos w=2u l=2u
xsnb2 sb1 bgp sb2 vss sg13_lv_nmos w=2u l=2u
xsnb3 sb2 bgp sb3 vss sg13_lv_nmos w=2u l=2u
xsnb4 sb3 bgp sb4 vss sg13_lv_nmos w=2u l=2u
xsnb5 sb4 bgp sb5 vss sg13_lv_nmos w=2u l=2u
xsnb6 sb5 bgp sb6 vss sg13_lv_nmos w=2u l=2u
xsnb7 sb6 bgp sb7 vss sg13_lv_nmos w=2u l=2u
xsnb8 sb7 bgp snb vss sg13_lv_nmos w=2u l=2u
xdnb1 snb dnb1 vss rppd w=1u l=19.3u b=0
xdnb2 dnb1 dnb2 vss rppd w=1u l=19.3u b=0
xdnb3 dnb2 dnb3 vss rppd w=1u l=19.3u b=0
xdnb4 dnb3 dnb4 vss rppd w=1u l=19.3u b=0
xdnb5 dnb4 dnb5 vss rppd w=1u l=19.3u b=0
xdnb6 dnb5 dnb6 vss rppd w=1u l=19.3u b=0
xdnb7 dnb6 dnb7 vss rppd w=1u l=19.3u b=0
xdnb8 dnb7 vss vss rppd w=1u l=19.3u b=0
xga1 ua ga1 vss rppd w=1u l=49.5u b=0          $ eight of vga1's 12.8k units
xga2 ga1 ga2 vss rppd w=1u l=49.5u b=0
xga3 ga2 ga3 vss rppd w=1u l=49.5u b=0
xga4 ga3 ga4 vss rppd w=1u l=49.5u b=0
xga5 ga4 ga5 vss rppd w=1u l=49.5u b=0
xga6 ga5 ga6 vss rppd w=1u l=49.5u b=0
xga7 ga6 ga7 vss rppd w=1u l=49.5u b=0
xga8 ga7 lb vss rppd w=1u l=49.5u b=0
xgb1 ub gb1 vss rppd w=1u l=49.5u b=0
xgb2 gb1 gb2 vss rppd w=1u l=49.5u b=0
xgb3 gb2 gb3 vss rppd w=1u l=49.5u b=0
xgb4 gb3 gb4 vss rppd w=1u l=49.5u b=0
xgb5 gb4 gb5 vss rppd w=1u l=49.5u b=0
xgb6 gb5 gb6 vss rppd w=1u l=49.5u b=0
xgb7 gb6 gb7 vss rppd w=1u l=49.5u b=0
xgb8 gb7 la vss rppd w=1u l=49.5u b=0
xsnr1 sp bgp sr1 vss sg13_lv_nmos w=2u l=2u
xsnr2 sr1 bgp sr2 vss sg13_lv_nmos w=2u l=2u
xsnr3 sr2 bgp sr3 vss sg13_lv_nmos w=2u l=2u
xsnr4 sr3 bgp sr4 vss sg13_lv_nmos w=2u l=2u
xsnr5 sr4 bgp sr5 vss sg13_lv_nmos w=2u l=2u
xsnr6 sr5 bgp sr6 vss sg13_lv_nmos w=2u l=2u
xsnr7 sr6 bgp sr7 vss sg13_lv_nmos w=2u l=2u
xsnr8 sr7 bgp snr vss sg13_lv_nmos w=2u l=2u
xdnr1 snr dnr1 vss rppd w=1u l=19.3u b=0
xdnr2 dnr1 dnr2 vss rppd w=1u l=19.3u b=0
xdnr3 dnr2 dnr3 vss rppd w=1u l=19.3u b=0
xdnr4 dnr3 dnr4 vss rppd w=1u l=19.3u b=0
xdnr5 dnr4 dnr5 vss rppd w=1u l=19.3u b=0
xdnr6 dnr5 dnr6 vss rppd w=1u l=19.3u b=0
xdnr7 dnr6 dnr7 vss rppd w=1u l=19.3u b=0
xdnr8 dnr7 vss vss rppd w=1u l=19.3u b=0
xspd sp sp vdd vdd sg13_lv_pmos w=2u l=2u
xspa ua sp vdd vdd sg13_lv_pmos w=2u l=2u      $ feeds string a so the drive halves carry only the drive
xspb ub sp vdd vdd sg13_lv_pmos w=2u l=2u

* difference current of the replica
xlb rb rb vdd vdd sg13_lv_pmos w=24u l=2u ng=3 ; wide for headroom at 1.08 V
xlm ra rb vdd vdd sg13_lv_pmos w=24u l=2u ng=3 ; copies the rb side current into ra
xld ra ra vdd vdd sg13_lv_pmos w=12u l=2u ng=2 ; carries ra minus rb, about 4 uA
xlo dref ra vdd vdd sg13_lv_pmos w=24u l=2u ng=4 ; 2:1 into the dac reference diode, restores the full-finger current

* dac reference, 68 unit fingers
xdr dref dref vss vss sg13_lv_nmos w=34u l=80u ng=68 $ 0.5u x 80u unit, centres the span window
cdref dref vss 20f                        ; gate line along the dac array

* common-mode complement
* sinks 45.7 uA less the full scale, half from each output, so vga1 sees the same load at every vc
* cascoded, since the outputs sit a few hundred mV above the diode and the error moved between corners
xkp kc pb vdd vdd sg13_lv_pmos w=3u l=2u        $ half unit, 5 uA
xks kc dref vss vss sg13_lv_nmos w=14.5u l=80u ng=29 $ 28 units for 7/64 of the full scale, 1 more for its drain above dref
xkc kc kc kf vss sg13_lv_nmos w=7u l=2u ng=7
xkd kf kf vss vss sg13_lv_nmos w=7u l=8u ng=7    $ long, so the output copies add little noise
xkcp outp kc kop vss sg13_lv_nmos w=32u l=2u ng=32
xkop kop kf vss vss sg13_lv_nmos w=32u l=8u ng=32 ; 32:7 of the diode
xkcn outn kc kon vss sg13_lv_nmos w=32u l=2u ng=32
xkon kon kf vss vss sg13_lv_nmos w=32u l=8u ng=32 ; same

* bit complements
xi7 b7 b7n vdd vss dac_inv
xi6 b6 b6n vdd vss dac_inv
xi5 b5 b5n vdd vss dac_inv
xi4 b4 b4n vdd vss dac_inv
xi3 b3 b3n vdd vss dac_inv
xi2 b2 b2n vdd vss dac_inv
xi1 b1 b1n vdd vss dac_inv
xi0 b0 b0n vdd vss dac_inv
xir rnd rndn vdd vss dac_inv

* binary current bits
xc7 d7 dref vss vss sg13_lv_nmos w=64u l=80u ng=128  ; 128 units
xc6 d6 dref vss vss sg13_lv_nmos w=32u l=80u ng=64   ; 64 units
xc5 d5 dref vss vss sg13_lv_nmos w=16u l=80u ng=32   ; 32 units
xc4 d4 dref vss vss sg13_lv_nmos w=8u l=80u ng=16    ; 16 units
xc3 d3 dref vss vss sg13_lv_nmos w=4u l=80u ng=8     ; 8 units
xc2 d2 dref vss vss sg13_lv_nmos w=2u l=80u ng=4     ; 4 units
xc1 d1 dref vss vss sg13_lv_nmos w=1u l=80u ng=2     ; 2 units
xc0 d0 dref vss vss sg13_lv_nmos w=0.5u l=80u        ; 1 unit
xcr dr dref vss vss sg13_lv_nmos w=0.5u l=80u        ; half-LSB cell, 1 unit into outn or vdd
xcz dz dref vss vss sg13_lv_nmos w=0.5u l=80u        ; fixed unit into outp, centres code 128

* steering switches
xw7n outn b7 d7 vss sg13_lv_nmos w=4u l=0.5u  ; 14 uA at a few mV drop
xw7p outp b7n d7 vss sg13_lv_nmos w=4u l=0.5u
xw6n outn b6 d6 vss sg13_lv_nmos w=2u l=0.5u
xw6p outp b6n d6 vss sg13_lv_nmos w=2u l=0.5u
xw5n outn b5 d5 vss sg13_lv_nmos w=1u l=0.5u
xw5p outp b5n d5 vss sg13_lv_nmos w=1u l=0.5u
xw4n outn b4 d4 vss sg13_lv_nmos w=0.5u l=0.5u
xw4p outp b4n d4 vss sg13_lv_nmos w=0.5u l=0.5u
xw3n outn b3 d3 vss sg13_lv_nmos w=0.5u l=0.5u
xw3p outp b3n d3 vss sg13_lv_nmos w=0.5u l=0.5u
xw2n outn b2 d2 vss sg13_lv_nmos w=0.5u l=0.5u
xw2p outp b2n d2 vss sg13_lv_nmos w=0.5u l=0.5u
xw1n outn b1 d1 vss sg13_lv_nmos w=0.5u l=0.5u
xw1p outp b1n d1 vss sg13_lv_nmos w=0.5u l=0.5u
xw0n outn b0 d0 vss sg13_lv_nmos w=0.5u l=0.5u
xw0p outp b0n d0 vss sg13_lv_nmos w=0.5u l=0.5u
xwrn outn rnd dr vss sg13_lv_nmos w=0.5u l=0.5u
xwrd vdd rndn dr vss sg13_lv_nmos w=0.5u l=0.5u ; dumps the half-LSB cell
xwz outp vdd dz vss sg13_lv_nmos w=0.5u l=0.5u  ; always on, matches the switch drop

* wire load
coutp outp vss 30f                        ; run from the dac array to the vga1 outputs
coutn outn vss 30f                        ; same

.ends offset_dac

.subckt dac_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; minimum, drives one switch gate
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum
.ends dac_inv
