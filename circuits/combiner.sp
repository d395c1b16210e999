* CML pre-emphasis combiner

* output slice
* One slice steers one 250 uA unit through the cascode whose gate is at ibias. The other cascode
* gate is pulled to vss, so its pair floats and carries nothing.
.subckt combiner_slice post mainp mainn postp postn vbn ibias outp outn vdd vss tailw=60u
xmtail tail vbn vss vss sg13_lv_nmos w={tailw} l=0.5u ng=5  $ 250 uA in weak inversion, Vdsat 0.2 V at slow
xmcasm srcm selm tail vss sg13_lv_nmos w=30u l=0.13u ng=5  $ Vdsat 0.18 V at slow
xmcasp srcp selp tail vss sg13_lv_nmos w=30u l=0.13u ng=5  $ Vdsat 0.18 V at slow
xmmp outn mainp srcm vss sg13_lv_nmos w=10u l=0.13u ng=2  $ holds the pair source near 0.47 V at slow, small for the predriver
xmmn outp mainn srcm vss sg13_lv_nmos w=10u l=0.13u ng=2  $ holds the pair source near 0.47 V at slow, small for the predriver
xmpp outp postp srcp vss sg13_lv_nmos w=10u l=0.13u ng=2  $ crossed drains give the post tap its negative weight
xmpn outn postn srcp vss sg13_lv_nmos w=10u l=0.13u ng=2  $ crossed drains give the post tap its negative weight
xmselbp selb post vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static select, minimum
xmselbn selb post vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static select, minimum
xmselpp selp selb ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static select, minimum
xmselpn selp selb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static select, minimum
xmselmp selm post ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static select, minimum
xmselmn selm post vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static select, minimum
.ends combiner_slice

.subckt combiner dm dmb dp dpb post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11
+ ibias outp outn vdd vss

* bias reference
* ibias is also the cascode gate voltage. The resistor puts 0.4 V between it and vbn, which leaves
* about 0.24 V across every tail at the slow corner.
xrbias ibias vbn vss rppd w=1u l=15u b=0  $ 4 kohm, 0.4 V at 100 uA
xmrefcas vbn ibias refmid vss sg13_lv_nmos w=12u l=0.13u ng=2  $ two slice cascode fingers for 100 uA
xmreftail refmid vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=2  $ two slice tail fingers for 100 uA
xcvcas ibias vss cap_cmim w=25.8u l=25.8u  $ 1 pF against cascode gate kickback

* main predriver
xrlmainp vdd mainp vss rppd w=4u l=2.81u b=0  $ 200 ohm, 0.4 V swing at 2 mA
xrlmainn vdd mainn vss rppd w=4u l=2.81u b=0  $ 200 ohm, 0.4 V swing at 2 mA
xmmaininp mainp dmb mainsrc vss sg13_lv_nmos w=16u l=0.13u ng=8  $ steers all of 2 mA from rail-to-rail gates
xmmaininn mainn dm mainsrc vss sg13_lv_nmos w=16u l=0.13u ng=8  $ steers all of 2 mA from rail-to-rail gates
xmmaintail mainsrc vbn vss vss sg13_lv_nmos w=444u l=0.5u ng=37  $ 37 fingers give 2 mA, as its Vds sits above the reference

* post predriver
xrlpostp vdd postp vss rppd w=4u l=2.81u b=0  $ 200 ohm, 0.4 V swing at 2 mA
xrlpostn vdd postn vss rppd w=4u l=2.81u b=0  $ 200 ohm, 0.4 V swing at 2 mA
xmpostinp postp dpb postsrc vss sg13_lv_nmos w=16u l=0.13u ng=8  $ steers all of 2 mA from rail-to-rail gates
xmpostinn postn dp postsrc vss sg13_lv_nmos w=16u l=0.13u ng=8  $ steers all of 2 mA from rail-to-rail gates
xmposttail postsrc vbn vss vss sg13_lv_nmos w=444u l=0.5u ng=37  $ 37 fingers give 2 mA, as its Vds sits above the reference

* output loads
xrloutp vdd outp vss rppd w=12u l=2.04u b=0  $ 50 ohm, 12 um wide for up to 8 mA
xrloutn vdd outn vss rppd w=12u l=2.04u b=0  $ 50 ohm, 12 um wide for up to 8 mA

* output slices
* Slices 0 to 11 can take the post tap. Their tails are 2 % narrower, which keeps the step
* from code 11 to 12 clear of 2 dB after the first-bit overshoot of the drawn buses.
* Slices 12 to 31 have their post select tied to vss and always drive the main pair.
xslice0 post0 mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice tailw=58.8u
xslice1 post1 mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice tailw=58.8u
xslice2 post2 mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice tailw=58.8u
xslice3 post3 mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice tailw=58.8u
xslice4 post4 mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice tailw=58.8u
xslice5 post5 mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice tailw=58.8u
xslice6 post6 mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice tailw=58.8u
xslice7 post7 mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice tailw=58.8u
xslice8 post8 mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice tailw=58.8u
xslice9 post9 mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice tailw=58.8u
xslice10 post10 mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice tailw=58.8u
xslice11 post11 mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice tailw=58.8u
xslice12 vss mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice
xslice13 vss mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice
xslice14 vss mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice
xslice15 vss mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice
xslice16 vss mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice
xslice17 vss mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice
xslice18 vss mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice
xslice19 vss mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice
xslice20 vss mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice
xslice21 vss mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice
xslice22 vss mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice
xslice23 vss mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice
xslice24 vss mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice
xslice25 vss mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice
xslice26 vss mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice
xslice27 vss mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice
xslice28 vss mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice
xslice29 vss mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice
xslice30 vss mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice
xslice31 vss mainp mainn postp postn vbn ibias outp outn vdd vss combiner_slice
.ends combiner
