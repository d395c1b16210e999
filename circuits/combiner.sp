* CML pre-emphasis combiner

.subckt combiner dm dmb dp dpb post0 post1 post2 post3 post4 post5 post6 post7
+ post8 post9 post10 post11 ibias outp outn vdd vss

* bias
xrbias ibias vbn vss rppd w=1u l=15u b=0  $ 100 uA sets the tail reference Vds
xmref_cas vbn ibias cref vss sg13_lv_nmos w=12u l=0.13u ng=2  $ 0.4 of a slice cascode for 100 uA
xmref_tail cref vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=2  $ 0.4 of a slice tail for 100 uA
xcvbn vbn vss cap_cmim w=25.8u l=25.8u  $ 1 pF holds vbn against tail kickback
xcvcas ibias vss cap_cmim w=25.8u l=25.8u  $ 1 pF holds the cascode gates

* main predriver
xrlmainp vdd mainp vss rppd w=4u l=2.81u b=0  $ 250 ohm, 0.5 V swing at 2 mA
xrlmainn vdd mainn vss rppd w=4u l=2.81u b=0  $ 250 ohm, 0.5 V swing at 2 mA
xmmaininmainp mainp dmb srcmain vss sg13_lv_nmos w=24u l=0.13u ng=8  $ steers 2 mA from rail-to-rail gates
xmmaininmainn mainn dm srcmain vss sg13_lv_nmos w=24u l=0.13u ng=8  $ steers 2 mA from rail-to-rail gates
xmmaintail srcmain vbn vss vss sg13_lv_nmos w=420u l=0.5u ng=35  $ 8 slice tails, 2 mA
xcw_mainp mainp vss cparasitic c=30f
xcw_mainn mainn vss cparasitic c=30f

* post predriver
xrlpostp vdd postp vss rppd w=4u l=2.81u b=0  $ 250 ohm, 0.5 V swing at 2 mA
xrlpostn vdd postn vss rppd w=4u l=2.81u b=0  $ 250 ohm, 0.5 V swing at 2 mA
xmpostinpostp postp dpb srcpost vss sg13_lv_nmos w=24u l=0.13u ng=8  $ steers 2 mA from rail-to-rail gates
xmpostinpostn postn dp srcpost vss sg13_lv_nmos w=24u l=0.13u ng=8  $ steers 2 mA from rail-to-rail gates
xmposttail srcpost vbn vss vss sg13_lv_nmos w=420u l=0.5u ng=35  $ 8 slice tails, 2 mA
xcw_postp postp vss cparasitic c=30f
xcw_postn postn vss cparasitic c=30f

* output loads
xrloutp vdd outp vss rppd w=12u l=2.04u b=0  $ 50 ohm, wide for 8 mA
xrloutn vdd outn vss rppd w=12u l=2.04u b=0  $ 50 ohm, wide for 8 mA
xcw_outp outp vss cparasitic c=40f
xcw_outn outn vss cparasitic c=40f

* slice 0
xmtail0 tail0 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm0 srcm0 selm0 tail0 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp0 srcp0 selp0 tail0 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp0 outn mainp srcm0 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn0 outp mainn srcm0 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp0 outp postp srcp0 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn0 outn postn srcp0 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp0 selb0 post0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn0 selb0 post0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp0 selp0 selb0 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn0 selp0 selb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp0 selm0 post0 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn0 selm0 post0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 1
xmtail1 tail1 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm1 srcm1 selm1 tail1 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp1 srcp1 selp1 tail1 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp1 outn mainp srcm1 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn1 outp mainn srcm1 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp1 outp postp srcp1 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn1 outn postn srcp1 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp1 selb1 post1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn1 selb1 post1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp1 selp1 selb1 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn1 selp1 selb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp1 selm1 post1 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn1 selm1 post1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 2
xmtail2 tail2 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm2 srcm2 selm2 tail2 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp2 srcp2 selp2 tail2 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp2 outn mainp srcm2 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn2 outp mainn srcm2 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp2 outp postp srcp2 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn2 outn postn srcp2 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp2 selb2 post2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn2 selb2 post2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp2 selp2 selb2 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn2 selp2 selb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp2 selm2 post2 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn2 selm2 post2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 3
xmtail3 tail3 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm3 srcm3 selm3 tail3 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp3 srcp3 selp3 tail3 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp3 outn mainp srcm3 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn3 outp mainn srcm3 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp3 outp postp srcp3 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn3 outn postn srcp3 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp3 selb3 post3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn3 selb3 post3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp3 selp3 selb3 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn3 selp3 selb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp3 selm3 post3 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn3 selm3 post3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 4
xmtail4 tail4 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm4 srcm4 selm4 tail4 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp4 srcp4 selp4 tail4 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp4 outn mainp srcm4 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn4 outp mainn srcm4 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp4 outp postp srcp4 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn4 outn postn srcp4 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp4 selb4 post4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn4 selb4 post4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp4 selp4 selb4 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn4 selp4 selb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp4 selm4 post4 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn4 selm4 post4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 5
xmtail5 tail5 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm5 srcm5 selm5 tail5 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp5 srcp5 selp5 tail5 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp5 outn mainp srcm5 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn5 outp mainn srcm5 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp5 outp postp srcp5 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn5 outn postn srcp5 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp5 selb5 post5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn5 selb5 post5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp5 selp5 selb5 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn5 selp5 selb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp5 selm5 post5 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn5 selm5 post5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 6
xmtail6 tail6 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm6 srcm6 selm6 tail6 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp6 srcp6 selp6 tail6 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp6 outn mainp srcm6 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn6 outp mainn srcm6 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp6 outp postp srcp6 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn6 outn postn srcp6 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp6 selb6 post6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn6 selb6 post6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp6 selp6 selb6 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn6 selp6 selb6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp6 selm6 post6 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn6 selm6 post6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 7
xmtail7 tail7 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm7 srcm7 selm7 tail7 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp7 srcp7 selp7 tail7 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp7 outn mainp srcm7 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn7 outp mainn srcm7 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp7 outp postp srcp7 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn7 outn postn srcp7 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp7 selb7 post7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn7 selb7 post7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp7 selp7 selb7 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn7 selp7 selb7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp7 selm7 post7 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn7 selm7 post7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 8
xmtail8 tail8 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm8 srcm8 selm8 tail8 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp8 srcp8 selp8 tail8 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp8 outn mainp srcm8 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn8 outp mainn srcm8 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp8 outp postp srcp8 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn8 outn postn srcp8 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp8 selb8 post8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn8 selb8 post8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp8 selp8 selb8 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn8 selp8 selb8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp8 selm8 post8 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn8 selm8 post8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 9
xmtail9 tail9 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm9 srcm9 selm9 tail9 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp9 srcp9 selp9 tail9 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp9 outn mainp srcm9 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn9 outp mainn srcm9 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp9 outp postp srcp9 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn9 outn postn srcp9 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp9 selb9 post9 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn9 selb9 post9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp9 selp9 selb9 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn9 selp9 selb9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp9 selm9 post9 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn9 selm9 post9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 10
xmtail10 tail10 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm10 srcm10 selm10 tail10 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp10 srcp10 selp10 tail10 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp10 outn mainp srcm10 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn10 outp mainn srcm10 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp10 outp postp srcp10 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn10 outn postn srcp10 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp10 selb10 post10 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn10 selb10 post10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp10 selp10 selb10 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn10 selp10 selb10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp10 selm10 post10 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn10 selm10 post10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 11
xmtail11 tail11 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm11 srcm11 selm11 tail11 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp11 srcp11 selp11 tail11 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp11 outn mainp srcm11 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn11 outp mainn srcm11 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp11 outp postp srcp11 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn11 outn postn srcp11 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp11 selb11 post11 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn11 selb11 post11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp11 selp11 selb11 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn11 selp11 selb11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp11 selm11 post11 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn11 selm11 post11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 12
xmtail12 tail12 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm12 srcm12 selm12 tail12 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp12 srcp12 selp12 tail12 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp12 outn mainp srcm12 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn12 outp mainn srcm12 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp12 outp postp srcp12 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn12 outn postn srcp12 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp12 selb12 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn12 selb12 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp12 selp12 selb12 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn12 selp12 selb12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp12 selm12 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn12 selm12 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 13
xmtail13 tail13 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm13 srcm13 selm13 tail13 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp13 srcp13 selp13 tail13 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp13 outn mainp srcm13 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn13 outp mainn srcm13 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp13 outp postp srcp13 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn13 outn postn srcp13 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp13 selb13 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn13 selb13 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp13 selp13 selb13 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn13 selp13 selb13 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp13 selm13 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn13 selm13 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 14
xmtail14 tail14 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm14 srcm14 selm14 tail14 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp14 srcp14 selp14 tail14 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp14 outn mainp srcm14 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn14 outp mainn srcm14 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp14 outp postp srcp14 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn14 outn postn srcp14 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp14 selb14 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn14 selb14 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp14 selp14 selb14 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn14 selp14 selb14 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp14 selm14 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn14 selm14 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 15
xmtail15 tail15 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm15 srcm15 selm15 tail15 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp15 srcp15 selp15 tail15 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp15 outn mainp srcm15 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn15 outp mainn srcm15 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp15 outp postp srcp15 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn15 outn postn srcp15 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp15 selb15 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn15 selb15 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp15 selp15 selb15 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn15 selp15 selb15 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp15 selm15 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn15 selm15 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 16
xmtail16 tail16 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm16 srcm16 selm16 tail16 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp16 srcp16 selp16 tail16 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp16 outn mainp srcm16 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn16 outp mainn srcm16 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp16 outp postp srcp16 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn16 outn postn srcp16 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp16 selb16 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn16 selb16 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp16 selp16 selb16 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn16 selp16 selb16 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp16 selm16 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn16 selm16 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 17
xmtail17 tail17 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm17 srcm17 selm17 tail17 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp17 srcp17 selp17 tail17 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp17 outn mainp srcm17 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn17 outp mainn srcm17 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp17 outp postp srcp17 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn17 outn postn srcp17 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp17 selb17 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn17 selb17 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp17 selp17 selb17 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn17 selp17 selb17 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp17 selm17 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn17 selm17 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 18
xmtail18 tail18 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm18 srcm18 selm18 tail18 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp18 srcp18 selp18 tail18 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp18 outn mainp srcm18 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn18 outp mainn srcm18 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp18 outp postp srcp18 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn18 outn postn srcp18 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp18 selb18 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn18 selb18 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp18 selp18 selb18 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn18 selp18 selb18 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp18 selm18 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn18 selm18 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 19
xmtail19 tail19 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm19 srcm19 selm19 tail19 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp19 srcp19 selp19 tail19 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp19 outn mainp srcm19 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn19 outp mainn srcm19 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp19 outp postp srcp19 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn19 outn postn srcp19 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp19 selb19 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn19 selb19 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp19 selp19 selb19 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn19 selp19 selb19 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp19 selm19 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn19 selm19 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 20
xmtail20 tail20 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm20 srcm20 selm20 tail20 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp20 srcp20 selp20 tail20 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp20 outn mainp srcm20 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn20 outp mainn srcm20 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp20 outp postp srcp20 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn20 outn postn srcp20 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp20 selb20 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn20 selb20 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp20 selp20 selb20 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn20 selp20 selb20 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp20 selm20 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn20 selm20 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 21
xmtail21 tail21 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm21 srcm21 selm21 tail21 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp21 srcp21 selp21 tail21 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp21 outn mainp srcm21 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn21 outp mainn srcm21 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp21 outp postp srcp21 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn21 outn postn srcp21 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp21 selb21 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn21 selb21 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp21 selp21 selb21 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn21 selp21 selb21 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp21 selm21 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn21 selm21 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 22
xmtail22 tail22 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm22 srcm22 selm22 tail22 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp22 srcp22 selp22 tail22 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp22 outn mainp srcm22 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn22 outp mainn srcm22 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp22 outp postp srcp22 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn22 outn postn srcp22 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp22 selb22 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn22 selb22 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp22 selp22 selb22 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn22 selp22 selb22 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp22 selm22 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn22 selm22 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 23
xmtail23 tail23 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm23 srcm23 selm23 tail23 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp23 srcp23 selp23 tail23 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp23 outn mainp srcm23 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn23 outp mainn srcm23 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp23 outp postp srcp23 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn23 outn postn srcp23 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp23 selb23 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn23 selb23 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp23 selp23 selb23 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn23 selp23 selb23 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp23 selm23 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn23 selm23 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 24
xmtail24 tail24 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm24 srcm24 selm24 tail24 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp24 srcp24 selp24 tail24 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp24 outn mainp srcm24 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn24 outp mainn srcm24 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp24 outp postp srcp24 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn24 outn postn srcp24 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp24 selb24 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn24 selb24 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp24 selp24 selb24 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn24 selp24 selb24 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp24 selm24 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn24 selm24 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 25
xmtail25 tail25 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm25 srcm25 selm25 tail25 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp25 srcp25 selp25 tail25 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp25 outn mainp srcm25 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn25 outp mainn srcm25 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp25 outp postp srcp25 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn25 outn postn srcp25 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp25 selb25 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn25 selb25 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp25 selp25 selb25 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn25 selp25 selb25 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp25 selm25 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn25 selm25 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 26
xmtail26 tail26 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm26 srcm26 selm26 tail26 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp26 srcp26 selp26 tail26 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp26 outn mainp srcm26 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn26 outp mainn srcm26 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp26 outp postp srcp26 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn26 outn postn srcp26 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp26 selb26 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn26 selb26 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp26 selp26 selb26 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn26 selp26 selb26 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp26 selm26 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn26 selm26 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 27
xmtail27 tail27 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm27 srcm27 selm27 tail27 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp27 srcp27 selp27 tail27 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp27 outn mainp srcm27 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn27 outp mainn srcm27 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp27 outp postp srcp27 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn27 outn postn srcp27 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp27 selb27 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn27 selb27 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp27 selp27 selb27 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn27 selp27 selb27 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp27 selm27 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn27 selm27 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 28
xmtail28 tail28 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm28 srcm28 selm28 tail28 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp28 srcp28 selp28 tail28 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp28 outn mainp srcm28 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn28 outp mainn srcm28 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp28 outp postp srcp28 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn28 outn postn srcp28 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp28 selb28 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn28 selb28 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp28 selp28 selb28 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn28 selp28 selb28 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp28 selm28 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn28 selm28 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 29
xmtail29 tail29 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm29 srcm29 selm29 tail29 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp29 srcp29 selp29 tail29 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp29 outn mainp srcm29 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn29 outp mainn srcm29 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp29 outp postp srcp29 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn29 outn postn srcp29 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp29 selb29 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn29 selb29 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp29 selp29 selb29 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn29 selp29 selb29 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp29 selm29 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn29 selm29 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 30
xmtail30 tail30 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm30 srcm30 selm30 tail30 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp30 srcp30 selp30 tail30 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp30 outn mainp srcm30 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn30 outp mainn srcm30 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp30 outp postp srcp30 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn30 outn postn srcp30 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp30 selb30 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn30 selb30 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp30 selp30 selb30 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn30 selp30 selb30 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp30 selm30 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn30 selm30 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

* slice 31
xmtail31 tail31 vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=5  $ 250 uA unit
xmcasm31 srcm31 selm31 tail31 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and main select
xmcasp31 srcp31 selp31 tail31 vss sg13_lv_nmos w=30u l=0.13u ng=5  $ cascode and post select
xmmp31 outn mainp srcm31 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmmn31 outp mainn srcm31 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch
xmpp31 outp postp srcp31 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmpn31 outn postn srcp31 vss sg13_lv_nmos w=10u l=0.13u ng=2  $ unit switch, crossed
xmselinp31 selb31 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselinn31 selb31 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpp31 selp31 selb31 ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselpn31 selp31 selb31 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmp31 selm31 vss ibias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
xmselmn31 selm31 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum

.ends combiner
