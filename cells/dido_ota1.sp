* dido_ota1

* pmos mirror branch
.subckt dido_ota1_pbranch vdd g pc out w=1.5u l=1.5u wc=4u ng=1
xmp x g vdd vdd sg13_lv_pmos w={w} l={l} ng={ng} as={w*0.29u} ad={w*0.29u} ps={2*(w+0.29u)} pd={2*(w+0.29u)} $ sized per instance
xmc out pc x vdd sg13_lv_pmos w={wc} l=1u ng=1 as={wc*0.29u} ad={wc*0.29u} ps={2*(wc+0.29u)} pd={2*(wc+0.29u)} $ cascode unit pcu, 4 um for half a tail
.ends dido_ota1_pbranch

* pmos diode without a cascode
.subckt dido_ota1_pdiode vdd g w=18u l=2u ng=1
xmp g g vdd vdd sg13_lv_pmos w={w} l={l} ng={ng} as={w*0.29u} ad={w*0.29u} ps={2*(w+0.29u)} pd={2*(w+0.29u)} $ sized per instance
.ends dido_ota1_pdiode

* tail current
.subckt dido_ota1_tail vss nb nbc out
xmtu t nb vss vss sg13_lv_nmos w=4u l=16u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tail unit tu, 64 um2 for about 1.5% per tail, two fingers drawn apart
xmtc out nbc t vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ tail cascode tc
.ends dido_ota1_tail

* sinks, tail cells with their drains held at the pair's source
* A tail cell whose drain sat at n1 or at a pin, 0.1 to 0.2 V above the pair's source,
* ran up to 0.3% above the tail at the slow corner, and every unit's error had the same
* sign. msd at the pair's density puts the cell's drain a pair's vgs below its gate.
* The sink on n2 has msd's gate on its own drain, which sits at vcm, so that n2 does not
* couple onto vcm. The sinks on n1 and on the pins have the gate on vcm, because a gate
* on n1 left one mismatch sample without an operating point at ss_cold.
.subckt dido_ota1_sink vss nb nbc gate out
xcell vss nb nbc d dido_ota1_tail
xmsd out gate d vss sg13_lv_nmos w=20u l=1u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u $ two pair devices at a whole tail in the pair's fingers, so its vgs is the pair's
.ends dido_ota1_sink

* input pair with its tail
.subckt dido_ota1_pair vss inp inn nb nbc da db
xtail vss nb nbc s dido_ota1_tail
xma da inp s vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ w/l 10, weak inversion, two fingers for ABBA
xmb db inn s vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ w/l 10, weak inversion, two fingers for ABBA
.ends dido_ota1_pair

* input pair at twice the tail, two tails and two devices a side
.subckt dido_ota1_pair2 vss inp inn nb nbc da db
xtail1 vss nb nbc s dido_ota1_tail
xtail2 vss nb nbc s dido_ota1_tail
xma1 da inp s vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ as in the damping pair
xma2 da inp s vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ as in the damping pair
xmb1 db inn s vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ as in the damping pair
xmb2 db inn s vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ as in the damping pair
.ends dido_ota1_pair2

.subckt dido_ota1 vdd vss n1 n2 vcm nb1 nb2 nbc pc pco bp br hp ap

* damping pair into n1
* The loop units copy one diode twice against a tail-matched sink and have no
* nmos turn-around, because a weak-inversion nmos diode sits below the ncu
* headroom in the 10 kHz range. Each lead capacitor cancels its unit's diode
* lag at f0.
* The loop diodes carry no cascode. At 10 nA their vsg is too small to hold a
* cascode in saturation above them, so pc follows a replica of these diodes
* and the copies' drains sit at the diode's own vsg.
xpd vss n1 vcm nb1 nbc dda ddb dido_ota1_pair
xdda vdd dda dido_ota1_pdiode w=18u l=2u $ 36 um2, about 2% per mirror
xddb vdd ddb dido_ota1_pdiode w=18u l=2u $ 36 um2, about 2% per mirror
xdsrc1 vdd ddb pc n1 dido_ota1_pbranch w=18u l=2u $ matches diode
xdsrc2 vdd ddb pc n1 dido_ota1_pbranch w=18u l=2u $ matches diode
xdsnk vss nb1 nbc vcm n1 dido_ota1_sink
xdlead n1 ddb cap_cmim w=11u l=11u $ 0.18 pF, lead on n1 and ddb

* integrating pair into n2
xpi vss n1 vcm nb2 nbc dia dib dido_ota1_pair
xdia vdd dia dido_ota1_pdiode w=18u l=2u $ 36 um2, about 2% per mirror
xdib vdd dib dido_ota1_pdiode w=18u l=2u $ 36 um2, about 2% per mirror
xisrc1 vdd dia pc n2 dido_ota1_pbranch w=18u l=2u $ matches diode
xisrc2 vdd dia pc n2 dido_ota1_pbranch w=18u l=2u $ matches diode
xisnk vss nb2 nbc n2 n2 dido_ota1_sink
xilead dib n2 cap_cmim w=21.8u l=21.8u $ 0.71 pF, feeds the rising diode into n2

* output pair into bp br hp ap
* Each output unit copies dob against a sink built like the tail, as the loop
* units do. The pair runs at twice the damping tail, so every output takes one
* copy of dob per tail. Units of 9 um2 match about twice as well as the former
* pairs of 2.25 um2 copies, and the doubled current holds the diode pole where it was.
* Like the loop diodes, the output diodes carry no cascode, and their copies'
* cascodes sit on pco, a replica of these diodes that arrives on the core's nc port.
xpo vss n1 vcm nb1 nbc doa dob dido_ota1_pair2
xdoa vdd doa dido_ota1_pdiode w=6u l=1.5u ng=2 $ balances the pair drains
xdob vdd dob dido_ota1_pdiode w=6u l=1.5u ng=2 $ w/l 4 stays in weak inversion in both ranges
xsbp vdd dob pco bp dido_ota1_pbranch w=6u l=1.5u ng=2 $ matches diode, fingers drawn about the diode's centre
xkbp vss nb1 nbc vcm bp dido_ota1_sink
xsbr vdd dob pco br dido_ota1_pbranch w=6u l=1.5u ng=2 $ matches diode, fingers drawn about the diode's centre
xkbr vss nb1 nbc vcm br dido_ota1_sink
xshp vdd dob pco hp dido_ota1_pbranch w=6u l=1.5u ng=2 $ matches diode, fingers drawn about the diode's centre
xkhp vss nb1 nbc vcm hp dido_ota1_sink
xsap1 vdd dob pco ap dido_ota1_pbranch w=6u l=1.5u ng=2 $ matches diode, fingers drawn about the diode's centre
xsap2 vdd dob pco ap dido_ota1_pbranch w=6u l=1.5u ng=2 $ matches diode, fingers drawn about the diode's centre
xkap1 vss nb1 nbc vcm ap dido_ota1_sink
xkap2 vss nb1 nbc vcm ap dido_ota1_sink
.ends dido_ota1
