* CML pre-emphasis combiner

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
xcw_mainp mainp vss cparasitic c=30f  $ wire along 32 slices
xcw_mainn mainn vss cparasitic c=30f  $ wire along 32 slices

* post predriver
xrlpostp vdd postp vss rppd w=4u l=2.81u b=0  $ 200 ohm, 0.4 V swing at 2 mA
xrlpostn vdd postn vss rppd w=4u l=2.81u b=0  $ 200 ohm, 0.4 V swing at 2 mA
xmpostinp postp dpb postsrc vss sg13_lv_nmos w=16u l=0.13u ng=8  $ steers all of 2 mA from rail-to-rail gates
xmpostinn postn dp postsrc vss sg13_lv_nmos w=16u l=0.13u ng=8  $ steers all of 2 mA from rail-to-rail gates
xmposttail postsrc vbn vss vss sg13_lv_nmos w=444u l=0.5u ng=37  $ 37 fingers give 2 mA, as its Vds sits above the reference
xcw_postp postp vss cparasitic c=30f  $ wire along 32 slices
xcw_postn postn vss cparasitic c=30f  $ wire along 32 slices

* output loads
xrloutp vdd outp vss rppd w=12u l=2.04u b=0  $ 50 ohm, 12 um wide for up to 8 mA
xrloutn vdd outn vss rppd w=12u l=2.04u b=0  $ 50 ohm, 12 um wide for up to 8 mA
xcw_outp outp vss cparasitic c=40f  $ output bus along 32 slices
xcw_outn outn vss cparasitic c=40f  $ output bus along 32 slices

* output slices
* Each slice steers one 250 uA unit through the cascode whose gate is at ibias. The other cascode
* gate is pulled to vss, so its pair floats and carries nothing. Slices 12 to 31 have their post
* select tied to vss and always drive the main pair.

* slice 0
xmtail0 tail0 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA in weak inversion, Vdsat 0.2 V at slow
xmcasm0 srcm0 selm0 tail0 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ Vdsat 0.18 V at slow
xmcasp0 srcp0 selp0 tail0 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ Vdsat 0.18 V at slow
xmmp0 outn mainp srcm0 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ holds the pair source near 0.47 V at slow, small for the predriver
xmmn0 outp mainn srcm0 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ holds the pair source near 0.47 V at slow, small for the predriver
xmpp0 outp postp srcp0 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ crossed drains give the post tap its negative weight
xmpn0 outn postn srcp0 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ crossed drains give the post tap its negative weight
xmselbp0 selb0 post0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static select, minimum
xmselbn0 selb0 post0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static select, minimum
xmselpp0 selp0 selb0 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static select, minimum
xmselpn0 selp0 selb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static select, minimum
xmselmp0 selm0 post0 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static select, minimum
xmselmn0 selm0 post0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static select, minimum

* slice 1
xmtail1 tail1 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm1 srcm1 selm1 tail1 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp1 srcp1 selp1 tail1 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp1 outn mainp srcm1 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn1 outp mainn srcm1 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp1 outp postp srcp1 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn1 outn postn srcp1 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp1 selb1 post1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn1 selb1 post1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp1 selp1 selb1 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn1 selp1 selb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp1 selm1 post1 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn1 selm1 post1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 2
xmtail2 tail2 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm2 srcm2 selm2 tail2 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp2 srcp2 selp2 tail2 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp2 outn mainp srcm2 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn2 outp mainn srcm2 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp2 outp postp srcp2 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn2 outn postn srcp2 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp2 selb2 post2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn2 selb2 post2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp2 selp2 selb2 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn2 selp2 selb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp2 selm2 post2 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn2 selm2 post2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 3
xmtail3 tail3 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm3 srcm3 selm3 tail3 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp3 srcp3 selp3 tail3 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp3 outn mainp srcm3 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn3 outp mainn srcm3 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp3 outp postp srcp3 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn3 outn postn srcp3 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp3 selb3 post3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn3 selb3 post3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp3 selp3 selb3 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn3 selp3 selb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp3 selm3 post3 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn3 selm3 post3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 4
xmtail4 tail4 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm4 srcm4 selm4 tail4 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp4 srcp4 selp4 tail4 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp4 outn mainp srcm4 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn4 outp mainn srcm4 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp4 outp postp srcp4 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn4 outn postn srcp4 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp4 selb4 post4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn4 selb4 post4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp4 selp4 selb4 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn4 selp4 selb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp4 selm4 post4 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn4 selm4 post4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 5
xmtail5 tail5 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm5 srcm5 selm5 tail5 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp5 srcp5 selp5 tail5 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp5 outn mainp srcm5 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn5 outp mainn srcm5 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp5 outp postp srcp5 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn5 outn postn srcp5 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp5 selb5 post5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn5 selb5 post5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp5 selp5 selb5 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn5 selp5 selb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp5 selm5 post5 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn5 selm5 post5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 6
xmtail6 tail6 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm6 srcm6 selm6 tail6 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp6 srcp6 selp6 tail6 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp6 outn mainp srcm6 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn6 outp mainn srcm6 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp6 outp postp srcp6 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn6 outn postn srcp6 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp6 selb6 post6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn6 selb6 post6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp6 selp6 selb6 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn6 selp6 selb6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp6 selm6 post6 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn6 selm6 post6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 7
xmtail7 tail7 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm7 srcm7 selm7 tail7 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp7 srcp7 selp7 tail7 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp7 outn mainp srcm7 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn7 outp mainn srcm7 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp7 outp postp srcp7 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn7 outn postn srcp7 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp7 selb7 post7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn7 selb7 post7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp7 selp7 selb7 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn7 selp7 selb7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp7 selm7 post7 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn7 selm7 post7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 8
xmtail8 tail8 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm8 srcm8 selm8 tail8 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp8 srcp8 selp8 tail8 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp8 outn mainp srcm8 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn8 outp mainn srcm8 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp8 outp postp srcp8 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn8 outn postn srcp8 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp8 selb8 post8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn8 selb8 post8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp8 selp8 selb8 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn8 selp8 selb8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp8 selm8 post8 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn8 selm8 post8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 9
xmtail9 tail9 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm9 srcm9 selm9 tail9 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp9 srcp9 selp9 tail9 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp9 outn mainp srcm9 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn9 outp mainn srcm9 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp9 outp postp srcp9 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn9 outn postn srcp9 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp9 selb9 post9 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn9 selb9 post9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp9 selp9 selb9 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn9 selp9 selb9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp9 selm9 post9 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn9 selm9 post9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 10
xmtail10 tail10 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm10 srcm10 selm10 tail10 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp10 srcp10 selp10 tail10 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp10 outn mainp srcm10 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn10 outp mainn srcm10 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp10 outp postp srcp10 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn10 outn postn srcp10 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp10 selb10 post10 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn10 selb10 post10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp10 selp10 selb10 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn10 selp10 selb10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp10 selm10 post10 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn10 selm10 post10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 11
xmtail11 tail11 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm11 srcm11 selm11 tail11 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp11 srcp11 selp11 tail11 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp11 outn mainp srcm11 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn11 outp mainn srcm11 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp11 outp postp srcp11 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn11 outn postn srcp11 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp11 selb11 post11 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn11 selb11 post11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp11 selp11 selb11 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn11 selp11 selb11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp11 selm11 post11 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn11 selm11 post11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 12
xmtail12 tail12 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm12 srcm12 selm12 tail12 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp12 srcp12 selp12 tail12 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp12 outn mainp srcm12 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn12 outp mainn srcm12 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp12 outp postp srcp12 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn12 outn postn srcp12 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp12 selb12 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn12 selb12 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp12 selp12 selb12 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn12 selp12 selb12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp12 selm12 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn12 selm12 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 13
xmtail13 tail13 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm13 srcm13 selm13 tail13 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp13 srcp13 selp13 tail13 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp13 outn mainp srcm13 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn13 outp mainn srcm13 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp13 outp postp srcp13 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn13 outn postn srcp13 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp13 selb13 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn13 selb13 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp13 selp13 selb13 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn13 selp13 selb13 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp13 selm13 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn13 selm13 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 14
xmtail14 tail14 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm14 srcm14 selm14 tail14 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp14 srcp14 selp14 tail14 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp14 outn mainp srcm14 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn14 outp mainn srcm14 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp14 outp postp srcp14 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn14 outn postn srcp14 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp14 selb14 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn14 selb14 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp14 selp14 selb14 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn14 selp14 selb14 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp14 selm14 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn14 selm14 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 15
xmtail15 tail15 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm15 srcm15 selm15 tail15 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp15 srcp15 selp15 tail15 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp15 outn mainp srcm15 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn15 outp mainn srcm15 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp15 outp postp srcp15 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn15 outn postn srcp15 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp15 selb15 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn15 selb15 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp15 selp15 selb15 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn15 selp15 selb15 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp15 selm15 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn15 selm15 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 16
xmtail16 tail16 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm16 srcm16 selm16 tail16 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp16 srcp16 selp16 tail16 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp16 outn mainp srcm16 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn16 outp mainn srcm16 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp16 outp postp srcp16 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn16 outn postn srcp16 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp16 selb16 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn16 selb16 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp16 selp16 selb16 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn16 selp16 selb16 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp16 selm16 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn16 selm16 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 17
xmtail17 tail17 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm17 srcm17 selm17 tail17 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp17 srcp17 selp17 tail17 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp17 outn mainp srcm17 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn17 outp mainn srcm17 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp17 outp postp srcp17 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn17 outn postn srcp17 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp17 selb17 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn17 selb17 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp17 selp17 selb17 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn17 selp17 selb17 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp17 selm17 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn17 selm17 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 18
xmtail18 tail18 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm18 srcm18 selm18 tail18 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp18 srcp18 selp18 tail18 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp18 outn mainp srcm18 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn18 outp mainn srcm18 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp18 outp postp srcp18 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn18 outn postn srcp18 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp18 selb18 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn18 selb18 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp18 selp18 selb18 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn18 selp18 selb18 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp18 selm18 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn18 selm18 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 19
xmtail19 tail19 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm19 srcm19 selm19 tail19 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp19 srcp19 selp19 tail19 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp19 outn mainp srcm19 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn19 outp mainn srcm19 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp19 outp postp srcp19 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn19 outn postn srcp19 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp19 selb19 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn19 selb19 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp19 selp19 selb19 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn19 selp19 selb19 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp19 selm19 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn19 selm19 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 20
xmtail20 tail20 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm20 srcm20 selm20 tail20 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp20 srcp20 selp20 tail20 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp20 outn mainp srcm20 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn20 outp mainn srcm20 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp20 outp postp srcp20 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn20 outn postn srcp20 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp20 selb20 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn20 selb20 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp20 selp20 selb20 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn20 selp20 selb20 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp20 selm20 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn20 selm20 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 21
xmtail21 tail21 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm21 srcm21 selm21 tail21 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp21 srcp21 selp21 tail21 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp21 outn mainp srcm21 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn21 outp mainn srcm21 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp21 outp postp srcp21 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn21 outn postn srcp21 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp21 selb21 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn21 selb21 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp21 selp21 selb21 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn21 selp21 selb21 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp21 selm21 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn21 selm21 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 22
xmtail22 tail22 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm22 srcm22 selm22 tail22 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp22 srcp22 selp22 tail22 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp22 outn mainp srcm22 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn22 outp mainn srcm22 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp22 outp postp srcp22 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn22 outn postn srcp22 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp22 selb22 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn22 selb22 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp22 selp22 selb22 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn22 selp22 selb22 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp22 selm22 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn22 selm22 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 23
xmtail23 tail23 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm23 srcm23 selm23 tail23 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp23 srcp23 selp23 tail23 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp23 outn mainp srcm23 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn23 outp mainn srcm23 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp23 outp postp srcp23 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn23 outn postn srcp23 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp23 selb23 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn23 selb23 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp23 selp23 selb23 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn23 selp23 selb23 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp23 selm23 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn23 selm23 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 24
xmtail24 tail24 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm24 srcm24 selm24 tail24 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp24 srcp24 selp24 tail24 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp24 outn mainp srcm24 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn24 outp mainn srcm24 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp24 outp postp srcp24 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn24 outn postn srcp24 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp24 selb24 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn24 selb24 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp24 selp24 selb24 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn24 selp24 selb24 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp24 selm24 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn24 selm24 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 25
xmtail25 tail25 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm25 srcm25 selm25 tail25 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp25 srcp25 selp25 tail25 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp25 outn mainp srcm25 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn25 outp mainn srcm25 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp25 outp postp srcp25 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn25 outn postn srcp25 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp25 selb25 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn25 selb25 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp25 selp25 selb25 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn25 selp25 selb25 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp25 selm25 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn25 selm25 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 26
xmtail26 tail26 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm26 srcm26 selm26 tail26 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp26 srcp26 selp26 tail26 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp26 outn mainp srcm26 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn26 outp mainn srcm26 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp26 outp postp srcp26 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn26 outn postn srcp26 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp26 selb26 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn26 selb26 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp26 selp26 selb26 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn26 selp26 selb26 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp26 selm26 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn26 selm26 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 27
xmtail27 tail27 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm27 srcm27 selm27 tail27 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp27 srcp27 selp27 tail27 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp27 outn mainp srcm27 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn27 outp mainn srcm27 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp27 outp postp srcp27 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn27 outn postn srcp27 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp27 selb27 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn27 selb27 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp27 selp27 selb27 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn27 selp27 selb27 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp27 selm27 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn27 selm27 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 28
xmtail28 tail28 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm28 srcm28 selm28 tail28 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp28 srcp28 selp28 tail28 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp28 outn mainp srcm28 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn28 outp mainn srcm28 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp28 outp postp srcp28 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn28 outn postn srcp28 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp28 selb28 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn28 selb28 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp28 selp28 selb28 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn28 selp28 selb28 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp28 selm28 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn28 selm28 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 29
xmtail29 tail29 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm29 srcm29 selm29 tail29 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp29 srcp29 selp29 tail29 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp29 outn mainp srcm29 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn29 outp mainn srcm29 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp29 outp postp srcp29 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn29 outn postn srcp29 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp29 selb29 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn29 selb29 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp29 selp29 selb29 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn29 selp29 selb29 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp29 selm29 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn29 selm29 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 30
xmtail30 tail30 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm30 srcm30 selm30 tail30 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp30 srcp30 selp30 tail30 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp30 outn mainp srcm30 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn30 outp mainn srcm30 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp30 outp postp srcp30 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn30 outn postn srcp30 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp30 selb30 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn30 selb30 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp30 selp30 selb30 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn30 selp30 selb30 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp30 selm30 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn30 selm30 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0

* slice 31
xmtail31 tail31 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ as slice 0
xmcasm31 srcm31 selm31 tail31 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmcasp31 srcp31 selp31 tail31 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ as slice 0
xmmp31 outn mainp srcm31 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmmn31 outp mainn srcm31 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpp31 outp postp srcp31 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmpn31 outn postn srcp31 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ as slice 0
xmselbp31 selb31 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselbn31 selb31 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpp31 selp31 selb31 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselpn31 selp31 selb31 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmp31 selm31 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as slice 0
xmselmn31 selm31 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as slice 0
.ends combiner
