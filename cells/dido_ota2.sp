* dido_ota2

* pmos mirror branch
.subckt dido_ota2_pbranch vdd g pc out w=1.5u l=1.5u wc=4u ng=1
xmp x g vdd vdd sg13_lv_pmos w={w} l={l} ng={ng} as={w*0.29u} ad={w*0.29u} ps={2*(w+0.29u)} pd={2*(w+0.29u)} $ sized per instance
xmc out pc x vdd sg13_lv_pmos w={wc} l=1u ng=1 as={wc*0.29u} ad={wc*0.29u} ps={2*(wc+0.29u)} pd={2*(wc+0.29u)} $ cascode unit pcu, 4 um for half a tail
.ends dido_ota2_pbranch

* pmos diode without a cascode
.subckt dido_ota2_pdiode vdd g w=18u l=2u ng=1
xmp g g vdd vdd sg13_lv_pmos w={w} l={l} ng={ng} as={w*0.29u} ad={w*0.29u} ps={2*(w+0.29u)} pd={2*(w+0.29u)} $ sized per instance
.ends dido_ota2_pdiode

* tail current
.subckt dido_ota2_tail vss nb nbc out
xmtu t nb vss vss sg13_lv_nmos w=4u l=16u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tail unit tu, 64 um2 for about 1.5% per tail, two fingers drawn apart
xmtc out nbc t vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ tail cascode tc
.ends dido_ota2_tail

* sink, a tail cell with its drain held at the pair's source
* A tail cell whose drain sat at n1 or at a pin, 0.1 to 0.2 V above the pair's source,
* ran up to 0.3% above the tail at the slow corner, and every unit's error had the same
* sign. msd on vcm at the pair's density puts the cell's drain where the tail's is.
.subckt dido_ota2_sink vss nb nbc vcm out
xcell vss nb nbc d dido_ota2_tail
xmsd out vcm d vss sg13_lv_nmos w=20u l=1u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u $ two pair devices at a whole tail in the pair's fingers, so its vgs is the pair's
.ends dido_ota2_sink

* input pair with its tail
.subckt dido_ota2_pair vss inp inn nb nbc da db
xtail vss nb nbc s dido_ota2_tail
xma da inp s vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ w/l 10, weak inversion, two fingers for ABBA
xmb db inn s vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ w/l 10, weak inversion, two fingers for ABBA
.ends dido_ota2_pair

.subckt dido_ota2 vdd vss n2 n1 vcm nb2 nbc pc pco lp hp

* loop pair into n1
* Same loop unit as in dido_ota1, two diode copies against a tail-matched sink,
* with an uncascoded diode under the pc replica line.
xpl vss n2 vcm nb2 nbc dla dlb dido_ota2_pair
xdla vdd dla dido_ota2_pdiode w=18u l=2u $ 36 um2, about 2% per mirror
xdlb vdd dlb dido_ota2_pdiode w=18u l=2u $ 36 um2, about 2% per mirror
xlsrc1 vdd dlb pc n1 dido_ota2_pbranch w=18u l=2u $ matches diode
xlsrc2 vdd dlb pc n1 dido_ota2_pbranch w=18u l=2u $ matches diode
xlsnk vss nb2 nbc vcm n1 dido_ota2_sink
xllead n2 dlb cap_cmim w=15.3u l=15.3u $ 0.35 pF, cancels the diode lag at f0

* output pair into lp and hp
* Each output unit copies one diode twice against a sink built like the tail, with no
* nmos turn-around and an uncascoded diode, as in dido_ota1.
xpo vss n2 vcm nb2 nbc doa dob dido_ota2_pair
xdoa vdd doa dido_ota2_pdiode w=3u l=1.5u ng=2 $ 4.5 um2, the density of the ota1 output diode
xdob vdd dob dido_ota2_pdiode w=3u l=1.5u ng=2 $ 4.5 um2, the density of the ota1 output diode
xslp1 vdd doa pco lp dido_ota2_pbranch w=3u l=1.5u wc=2u ng=2 $ matches diode, fingers drawn about the diode's centre, cascode at the pco density
xslp2 vdd doa pco lp dido_ota2_pbranch w=3u l=1.5u wc=2u ng=2 $ matches diode, fingers drawn about the diode's centre, cascode at the pco density
xklp vss nb2 nbc vcm lp dido_ota2_sink
xshp1 vdd dob pco hp dido_ota2_pbranch w=3u l=1.5u wc=2u ng=2 $ matches diode, fingers drawn about the diode's centre, cascode at the pco density
xshp2 vdd dob pco hp dido_ota2_pbranch w=3u l=1.5u wc=2u ng=2 $ matches diode, fingers drawn about the diode's centre, cascode at the pco density
xkhp vss nb2 nbc vcm hp dido_ota2_sink
.ends dido_ota2
