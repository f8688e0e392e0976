.subckt offset_dac vdd vss outp outn b7 b6 b5 b4 b3 b2 b1 b0 rnd bgp vcm nb pb

* replica gm quad, 1/36 of the vga1 quad
* input common mode sits near 0.72 V rather than vcm so the nb tail keeps its headroom; the quad's differential gm does not depend on it
xq1 ra ua qs vss sg13_lv_nmos w=1u l=2u    ; 36u/36 at the vga1 L and density
xq2 ra la qs vss sg13_lv_nmos w=1u l=2u    ; 36u/36
xq3 rb ub qs vss sg13_lv_nmos w=1u l=2u    ; 36u/36
xq4 rb lb qs vss sg13_lv_nmos w=1u l=2u    ; 36u/36
xqt qs nb vss vss sg13_lv_nmos w=2u l=2u   ; one unit, 360u/36 tail

* fixed reference, 5 uA from pb through rppd
* the string feed mismatch flows through rref, so the reference current is kept well above the string current
xpr ua pb vdd vdd sg13_lv_pmos w=3u l=2u   ; half unit, 5 uA
xrref ua ub vss rppd w=0.5u l=36.9u        ; 96 mV at 5 uA
xrbot ub vss vss rhigh w=0.5u l=51.5u      ; sets the replica common mode only

* level-shift strings, same VBG as vga1
xsna lb bgp vss vss sg13_lv_nmos w=0.5u l=2u ; quarter unit sink, Ib(1+x)/4
xsnb la bgp vss vss sg13_lv_nmos w=0.5u l=2u ; quarter unit sink
xrga ua lb vss rppd w=0.5u l=98.5u         ; 4 x 12.8k at a quarter of the current
xrgb ub la vss rppd w=0.5u l=98.5u         ; 4 x 12.8k
xsnr sp bgp vss vss sg13_lv_nmos w=0.5u l=2u ; feeds the pmos copy of the string current
xspd sp sp vdd vdd sg13_lv_pmos w=2u l=2u  ; diode for the string feeds
xspa ua sp vdd vdd sg13_lv_pmos w=2u l=2u  ; feeds string a so rref carries only the reference
xspb ub sp vdd vdd sg13_lv_pmos w=2u l=2u  ; feeds string b

* difference current of the replica
xlb rb rb vdd vdd sg13_lv_pmos w=8u l=2u   ; wide for headroom at 1.08 V
xlm ra rb vdd vdd sg13_lv_pmos w=8u l=2u   ; copies the rb side current into ra
xld ra ra vdd vdd sg13_lv_pmos w=6u l=2u   ; carries ra minus rb, about 2.8 uA
xlo dref ra vdd vdd sg13_lv_pmos w=60u l=2u ng=10 ; 10:1 into the dac reference diode, so the gate line settles within the settle cycles

* dac reference, 200 unit fingers
* the gate line carries about 160 pF of bit gates, so the diode runs at ten times the replica current
xdr dref dref vss vss sg13_lv_nmos w=100u l=80u ng=200 ; 0.5u x 80u unit, 0.4% sigma at 0.14 uA; 200 sets the 30 mV span, which leaves 20 mV after a replica offset of several mV
cdref dref vss 20f                        ; gate line along the dac array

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
