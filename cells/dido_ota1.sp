* dido_ota1

* pmos mirror branch
.subckt dido_ota1_pbranch vdd g pc out w=1.5u l=1.5u
xmp x g vdd vdd sg13_lv_pmos w={w} l={l} ng=1 as={w*0.29u} ad={w*0.29u} ps={2*(w+0.29u)} pd={2*(w+0.29u)} $ sized per instance
xmc out pc x vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ cascode unit pcu
.ends dido_ota1_pbranch

* tail current, also used as a sink
.subckt dido_ota1_tail vss nb nbc out
xmtu t nb vss vss sg13_lv_nmos w=4u l=16u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tail unit tu, 64 um2 for about 1.5% per tail
xmtc out nbc t vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ tail cascode tc
.ends dido_ota1_tail

* input pair with its tail
.subckt dido_ota1_pair vss inp inn nb nbc da db
xtail vss nb nbc s dido_ota1_tail
xma da inp s vss sg13_lv_nmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ w/l 10, weak inversion
xmb db inn s vss sg13_lv_nmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ w/l 10, weak inversion
.ends dido_ota1_pair

.subckt dido_ota1 vdd vss n1 n2 vcm nb1 nb2 nbc pc nc bp br hp ap

* damping pair into n1
* The loop units copy one diode twice against a tail-matched sink and have no
* nmos turn-around, because a weak-inversion nmos diode sits below the ncu
* headroom in the 10 kHz range. Each lead capacitor cancels its unit's diode
* lag at f0.
xpd vss n1 vcm nb1 nbc dda ddb dido_ota1_pair
xdda vdd dda pc dda dido_ota1_pbranch w=18u l=2u $ 36 um2, about 2% per mirror
xddb vdd ddb pc ddb dido_ota1_pbranch w=18u l=2u $ 36 um2, about 2% per mirror
xdsrc1 vdd ddb pc n1 dido_ota1_pbranch w=18u l=2u $ matches diode
xdsrc2 vdd ddb pc n1 dido_ota1_pbranch w=18u l=2u $ matches diode
xdsnk vss nb1 nbc n1 dido_ota1_tail
xdlead n1 ddb cap_cmim w=11u l=11u $ 0.18 pF, lead on n1 and ddb

* integrating pair into n2
xpi vss n1 vcm nb2 nbc dia dib dido_ota1_pair
xdia vdd dia pc dia dido_ota1_pbranch w=18u l=2u $ 36 um2, about 2% per mirror
xdib vdd dib pc dib dido_ota1_pbranch w=18u l=2u $ 36 um2, about 2% per mirror
xisrc1 vdd dia pc n2 dido_ota1_pbranch w=18u l=2u $ matches diode
xisrc2 vdd dia pc n2 dido_ota1_pbranch w=18u l=2u $ matches diode
xisnk vss nb2 nbc n2 dido_ota1_tail
xilead dib n2 cap_cmim w=21.8u l=21.8u $ 0.71 pF, feeds the rising diode into n2

* output pair into bp br hp ap
* Each output unit copies dob twice against a sink built like the tail, as the loop
* units do. An nmos turn-around diode has too little gate-source voltage for its ncu
* cascode in the 10 kHz range, which left the outputs with DC at zero input.
xpo vss n1 vcm nb1 nbc doa dob dido_ota1_pair
xdoa vdd doa pc doa dido_ota1_pbranch w=1.5u l=1.5u $ balances the pair drains
xdob vdd dob pc dob dido_ota1_pbranch w=1.5u l=1.5u $ small, ten copies keep the diode pole above 2 MHz
xsbp1 vdd dob pc bp dido_ota1_pbranch w=1.5u l=1.5u $ matches diode
xsbp2 vdd dob pc bp dido_ota1_pbranch w=1.5u l=1.5u $ matches diode
xkbp vss nb1 nbc bp dido_ota1_tail
xsbr1 vdd dob pc br dido_ota1_pbranch w=1.5u l=1.5u $ matches diode
xsbr2 vdd dob pc br dido_ota1_pbranch w=1.5u l=1.5u $ matches diode
xkbr vss nb1 nbc br dido_ota1_tail
xshp1 vdd dob pc hp dido_ota1_pbranch w=1.5u l=1.5u $ matches diode
xshp2 vdd dob pc hp dido_ota1_pbranch w=1.5u l=1.5u $ matches diode
xkhp vss nb1 nbc hp dido_ota1_tail
xsap1 vdd dob pc ap dido_ota1_pbranch w=1.5u l=1.5u $ matches diode
xsap2 vdd dob pc ap dido_ota1_pbranch w=1.5u l=1.5u $ matches diode
xsap3 vdd dob pc ap dido_ota1_pbranch w=1.5u l=1.5u $ matches diode
xsap4 vdd dob pc ap dido_ota1_pbranch w=1.5u l=1.5u $ matches diode
xkap1 vss nb1 nbc ap dido_ota1_tail
xkap2 vss nb1 nbc ap dido_ota1_tail
.ends dido_ota1
