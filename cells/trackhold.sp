.subckt trackhold VDD VSS AIN n32 st stb sb sbb con4 con4b vbst pd pdb tsig4 tsig3 tsig2 tsig1 tsig0
+ tref4 tref3 tref2 tref1 tref0 bsig3 bsig2 bsig1 bsig0 vb done4 done3 done2 done1

* CAPACITOR PAIRS
* plus is the top plate
xcsig4 tsig4 bsig4 cap_cmim w=10u l=10u $ 150 fF, five share the 1 kohm source
xcsig3 tsig3 bsig3 cap_cmim w=10u l=10u
xcsig2 tsig2 bsig2 cap_cmim w=10u l=10u
xcsig1 tsig1 bsig1 cap_cmim w=10u l=10u
xcsig0 tsig0 bsig0 cap_cmim w=10u l=10u
xcref4 tref4 bref4 cap_cmim w=10u l=10u $ equal to its signal capacitor
xcref3 tref3 bref3 cap_cmim w=10u l=10u
xcref2 tref2 bref2 cap_cmim w=10u l=10u
xcref1 tref1 bref1 cap_cmim w=10u l=10u
xcref0 tref0 bref0 cap_cmim w=10u l=10u

* TOP-PLATE SWITCHES
* PMOS only, because an NMOS gate at VDD has no drive at a 0.76 V VB at slow
xtsig4 tsig4 stb vb VDD sg13_lv_pmos w=8u l=0.13u $ 1 kohm at slow VB, 3 kohm from 0.44 V
xtsig3 tsig3 stb vb VDD sg13_lv_pmos w=8u l=0.13u
xtsig2 tsig2 stb vb VDD sg13_lv_pmos w=8u l=0.13u
xtsig1 tsig1 stb vb VDD sg13_lv_pmos w=8u l=0.13u
xtsig0 tsig0 stb vb VDD sg13_lv_pmos w=8u l=0.13u
xtref4 tref4 stb vb VDD sg13_lv_pmos w=8u l=0.13u $ same as signal side
xtref3 tref3 stb vb VDD sg13_lv_pmos w=8u l=0.13u
xtref2 tref2 stb vb VDD sg13_lv_pmos w=8u l=0.13u
xtref1 tref1 stb vb VDD sg13_lv_pmos w=8u l=0.13u
xtref0 tref0 stb vb VDD sg13_lv_pmos w=8u l=0.13u

* top-plate dummies
* Half-width PMOS on every top plate, gate on st, to take back the charge of S_T. Both bottom plates
* float as S_T opens, so without them the kick lifts each pair by about 45 mV and the tree and the
* reference switch pull the two plates back at different rates.
xdummysig4 tsig4 st tsig4 VDD sg13_lv_pmos w=4u l=0.13u $ half of S_T
xdummysig3 tsig3 st tsig3 VDD sg13_lv_pmos w=4u l=0.13u
xdummysig2 tsig2 st tsig2 VDD sg13_lv_pmos w=4u l=0.13u
xdummysig1 tsig1 st tsig1 VDD sg13_lv_pmos w=4u l=0.13u
xdummysig0 tsig0 st tsig0 VDD sg13_lv_pmos w=4u l=0.13u
xdummyref4 tref4 st tref4 VDD sg13_lv_pmos w=4u l=0.13u
xdummyref3 tref3 st tref3 VDD sg13_lv_pmos w=4u l=0.13u
xdummyref2 tref2 st tref2 VDD sg13_lv_pmos w=4u l=0.13u
xdummyref1 tref1 st tref1 VDD sg13_lv_pmos w=4u l=0.13u
xdummyref0 tref0 st tref0 VDD sg13_lv_pmos w=4u l=0.13u

* BOTTOM-PLATE SWITCHES
xbsig4 bsig4 switchgate AIN VSS sg13_lv_nmos w=1u l=0.13u $ narrow for kick, 2 kohm at slow
xbsig3 bsig3 switchgate AIN VSS sg13_lv_nmos w=1u l=0.13u
xbsig2 bsig2 switchgate AIN VSS sg13_lv_nmos w=1u l=0.13u
xbsig1 bsig1 switchgate AIN VSS sg13_lv_nmos w=1u l=0.13u
xbsig0 bsig0 switchgate AIN VSS sg13_lv_nmos w=1u l=0.13u

* reference switches
* Open with S_B and close again when the signal plate is driven, so each reference plate takes the
* same kick as its signal plate while S_T holds the tops, and loses it again as con4 (comparator 4)
* or its tree (comparators 3 to 0, on the decision above) drives the signal plate. Until then both
* plates of a pair carry the same kick and the preamplifier sees no difference. They go straight
* to VSS, because a shared return kept the S_T kick on the reference plates for a nanosecond.
* The width sets the reference kick. With the 1 kohm source the signal bottom is kicked about
* 26 mV down as S_B opens; 1.9 um leaves the pair's tops within 0.2 mV of each other from 0.6 to
* 0.7 V once both bottoms are driven again (2.5 um left +0.9 mV, a bias towards 1).
xbref4 bref4 referencegate4 VSS VSS sg13_lv_nmos w=1.9u l=0.13u $ kick matched to S_B at the tops
xbref3 bref3 referencegate3 VSS VSS sg13_lv_nmos w=1.9u l=0.13u
xbref2 bref2 referencegate2 VSS VSS sg13_lv_nmos w=1.9u l=0.13u
xbref1 bref1 referencegate1 VSS VSS sg13_lv_nmos w=1.9u l=0.13u
xbref0 bref0 referencegate0 VSS VSS sg13_lv_nmos w=1.9u l=0.13u

* reference plate loads
* Each reference bottom carries what its signal bottom carries apart from S_B, which its own
* switch stands for: the tree root or connect switch, off, and the 10 fF of wire from the tree
* root. The top plates then share an S_T kick alike while both bottoms float. The PMOS sources go
* to VSS so that the off devices see no drain-source voltage, as the tree roots do. The sizes
* copy the tree roots and must follow them.
xload4n bref4 VSS VSS VSS sg13_lv_nmos w=4u l=0.13u $ xconn
xload4p bref4 VDD VSS VDD sg13_lv_pmos w=4u l=0.13u $ xconp
xload3n bref3 VSS VSS VSS sg13_lv_nmos w=2u l=0.13u $ tree 3 root
xload3p bref3 VDD VSS VDD sg13_lv_pmos w=6u l=0.13u ng=2
xload3w bref3 VSS cap_cmim w=2.6u l=2.6u $ 10 fF, tree root wire
xload2n1 bref2 VSS VSS VSS sg13_lv_nmos w=3u l=0.13u $ tree 2 root
xload2n2 bref2 VSS VSS VSS sg13_lv_nmos w=3u l=0.13u
xload2p1 bref2 VDD VSS VDD sg13_lv_pmos w=3u l=0.13u
xload2p2 bref2 VDD VSS VDD sg13_lv_pmos w=3u l=0.13u
xload2w bref2 VSS cap_cmim w=2.6u l=2.6u
xload1n1 bref1 VSS VSS VSS sg13_lv_nmos w=4u l=0.13u $ tree 1 root
xload1n2 bref1 VSS VSS VSS sg13_lv_nmos w=4u l=0.13u
xload1p1 bref1 VDD VSS VDD sg13_lv_pmos w=4u l=0.13u
xload1p2 bref1 VDD VSS VDD sg13_lv_pmos w=4u l=0.13u
xload1w bref1 VSS cap_cmim w=2.6u l=2.6u
xload0n1 bref0 VSS VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ tree 0 root
xload0n2 bref0 VSS VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
xload0p1 bref0 VDD VSS VDD sg13_lv_pmos w=6u l=0.13u ng=2
xload0p2 bref0 VDD VSS VDD sg13_lv_pmos w=6u l=0.13u ng=2
xload0w bref0 VSS cap_cmim w=2.6u l=2.6u

* reference gates, sb or the plate's drive or pd
* pd keeps the reference plates at VSS in power-down, where the operating point fails at slow with
* both plates of a pair floating
xsbinvertn sbn sb VSS VSS sg13_lv_nmos w=1u l=0.13u $ S_B gate release and reference gates
xsbinvertp sbn sb VDD VDD sg13_lv_pmos w=2u l=0.13u
xgate4 VDD VSS sbn con4b pdb referencegate4 trackhold_gate
xdone4n done4b done4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ one gate load
xdone4p done4b done4 VDD VDD sg13_lv_pmos w=1u l=0.13u
xdone3n done3b done3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdone3p done3b done3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xdone2n done2b done2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdone2p done2b done2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xdone1n done1b done1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdone1p done1b done1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xgate3 VDD VSS sbn done4b pdb referencegate3 trackhold_gate
xgate2 VDD VSS sbn done3b pdb referencegate2 trackhold_gate
xgate1 VDD VSS sbn done2b pdb referencegate1 trackhold_gate
xgate0 VDD VSS sbn done1b pdb referencegate0 trackhold_gate

* CONNECT SWITCH
xconn bsig4 con4 n32 VSS sg13_lv_nmos w=4u l=0.13u $ equal to the PMOS, so the closing kick nearly cancels
xconp bsig4 con4b n32 VDD sg13_lv_pmos w=4u l=0.13u $ 2 kohm at slow, node 32 at 0.75 V

* BOOTSTRAP
* The boost capacitor holds VDD in hold and sits on AIN in track, so boost reaches AIN + 0.85 VDD.
* Gate, drain and source pairs stay within VDD once settled, with AIN anywhere from 0 V to VDD.
* The capacitor's bottom is pulled down by con4 rather than sbb. With sbb it was pulled down while
* xinput still joined it to AIN, and AIN and the bottom plates dropped 0.2 V as S_B opened.
xcboost btop bbot cap_cmim w=20u l=20u $ 600 fF, 6x the boost node load
xcharge btop boost VDD btop sg13_lv_pmos w=1u l=0.13u $ recharges in a 19 ns hold
xbottom bbot con4 VSS VSS sg13_lv_nmos w=1u l=0.13u $ recharges in a 19 ns hold
xbottomdown bbot pd VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum
xtop btop bcontrol boost btop sg13_lv_pmos w=2u l=0.13u $ boost rise under 0.3 ns at slow
xinput bbot switchgate AIN VSS sg13_lv_nmos w=2u l=0.13u $ capacitor bottom onto AIN within 0.3 ns

* control of the top device
* xcontroltop lifts bcontrol to btop once boost has fallen by a threshold. Without it xtop drains
* the capacitor into the release, its bottom follows, and xinput drags AIN and the bottom plates.
xcontrolup bcontrol bmiddle VDD VDD sg13_lv_pmos w=2u l=0.13u $ beats xcontrolfollow at turn-off
xcontroltop bcontrol boost btop btop sg13_lv_pmos w=1u l=0.13u $ loses to xcontrolkick at turn-on
xcontrolkick bcontrol sb bbot VSS sg13_lv_nmos w=2u l=0.13u $ beats xcontroltop at turn-on
xcontrolfollow bcontrol boost bbot VSS sg13_lv_nmos w=0.5u l=0.13u $ passes AIN up to VDD

* release of boost
* The cascode splits the 2 VDD of boost, and bmiddle is held at VDD in track for the same reason.
* While boost falls with AIN at VDD the cascode still sees up to 1.8 V from drain to source.
xcascode boost VDD bmiddle VSS sg13_lv_nmos w=4u l=0.13u $ opens S_B within 0.15 ns
xrelease bmiddle sbb VSS VSS sg13_lv_nmos w=4u l=0.13u
xmiddleup bmiddle sbb VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ minimum, no load in track

* S_B gate
* The S_B gates and the capacitor's input switch hang on boost through a resistor and are pulled
* down by their own cascode as sb falls. The boost release waits for st, a tap later, because it
* drains the boost capacitor through xtop and would drag AIN and the bottom plates through any
* S_B still on.
xgatefeed boost switchgate VSS rppd w=0.5u l=19u $ 10 kohm, 0.15 ns with five S_B gates
xgatecascode switchgate VDD gatemiddle VSS sg13_lv_nmos w=2u l=0.13u $ S_B off within 50 ps
xgaterelease gatemiddle sbn VSS VSS sg13_lv_nmos w=2u l=0.13u
xgatemiddleup gatemiddle sbn VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ minimum, no load in track

* VB DIVIDER
* 0.69 VDD at about 2 uW; the decoupling and the start-up branch carry the plate charge. The
* divider only holds VB between bursts' start-ups against the small net charge of the top plates
* (160 kohm Thevenin, 3.9 us with the decoupling).
xdivideron dividertop pd VDD VDD sg13_lv_pmos w=2u l=0.13u $ 0.06 % of the upper leg
xdividerupper dividertop vb VSS rppd w=0.5u l=448u $ 232 kohm
xdividerlower vb VSS VSS rppd w=0.5u l=1048u $ 536 kohm

* decoupling
xdecouple1 VSS vb VSS VSS sg13_lv_nmos w=100u l=10u ng=10 $ 12 pF each, inverted at slow
xdecouple2 VSS vb VSS VSS sg13_lv_nmos w=100u l=10u ng=10

* START-UP BRANCH
* About 0.8 kohm at the same ratio for the first 100 ns after power-down
xstartinvn vbstb vbst VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum
xstartinvp vbstb vbst VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum
xstarton starttop vbstb VDD VDD sg13_lv_pmos w=10u l=0.13u $ 0.3 kohm at slow
xstartupper starttop vb VSS rppd w=2u l=7.2u $ 0.95 kohm
xstartlower vb startbottom VSS rppd w=2u l=18.3u $ 2.4 kohm
xstartoff startbottom vbst VSS VSS sg13_lv_nmos w=3u l=0.13u $ 0.13 kohm at slow

.ends trackhold

* NAND3 of the reference gate: high unless all three inputs are high
.subckt trackhold_gate VDD VSS sbn releaseb pdb gate
xnsb gate sbn middle VSS sg13_lv_nmos w=3u l=0.13u $ series three
xnrelease middle releaseb low VSS sg13_lv_nmos w=3u l=0.13u
xnpd low pdb VSS VSS sg13_lv_nmos w=3u l=0.13u
xpsb gate sbn VDD VDD sg13_lv_pmos w=1u l=0.13u
xprelease gate releaseb VDD VDD sg13_lv_pmos w=1u l=0.13u
xppd gate pdb VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends trackhold_gate
