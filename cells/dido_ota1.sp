* dido_ota1

* pmos mirror branch
.subckt dido_ota1_pbranch vdd g pc out w=1.5u l=1.5u
xmp x g vdd vdd sg13_lv_pmos w={w} l={l} ng=1 as={w*0.29u} ad={w*0.29u} ps={2*(w+0.29u)} pd={2*(w+0.29u)} $ sized per instance
xmc out pc x vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ cascode unit pcu
.ends dido_ota1_pbranch

* nmos mirror branch
.subckt dido_ota1_nbranch vss g nc out w=1u l=4u
xmn x g vss vss sg13_lv_nmos w={w} l={l} ng=1 as={w*0.29u} ad={w*0.29u} ps={2*(w+0.29u)} pd={2*(w+0.29u)} $ sized per instance
xmc out nc x vss sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ cascode unit ncu
.ends dido_ota1_nbranch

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
xpo vss n1 vcm nb1 nbc doa dob dido_ota1_pair
xdoa vdd doa pc doa dido_ota1_pbranch w=1.5u l=1.5u $ small, diode pole above 3 MHz
xdob vdd dob pc dob dido_ota1_pbranch w=1.5u l=1.5u $ small, diode pole above 3 MHz
xotap vdd doa pc otn dido_ota1_pbranch w=1.5u l=1.5u $ matches diode
xotnd vss otn nc otn dido_ota1_nbranch w=1u l=4u $ small, vgs above ncu source
xsbp vdd dob pc bp dido_ota1_pbranch w=1.5u l=1.5u $ matches diode
xkbp vss otn nc bp dido_ota1_nbranch w=1u l=4u $ matches diode
xsbr vdd dob pc br dido_ota1_pbranch w=1.5u l=1.5u $ matches diode
xkbr vss otn nc br dido_ota1_nbranch w=1u l=4u $ matches diode
xshp vdd dob pc hp dido_ota1_pbranch w=1.5u l=1.5u $ matches diode
xkhp vss otn nc hp dido_ota1_nbranch w=1u l=4u $ matches diode
xsap1 vdd dob pc ap dido_ota1_pbranch w=1.5u l=1.5u $ matches diode
xkap1 vss otn nc ap dido_ota1_nbranch w=1u l=4u $ matches diode
xsap2 vdd dob pc ap dido_ota1_pbranch w=1.5u l=1.5u $ matches diode
xkap2 vss otn nc ap dido_ota1_nbranch w=1u l=4u $ matches diode
.ends dido_ota1
