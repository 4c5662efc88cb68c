.subckt trackhold VDD VSS AIN n32 st stb sb sbb con4 con4b vbst pd pdb tsig4 tsig3 tsig2 tsig1 tsig0
+ tref4 tref3 tref2 tref1 tref0 bsig3 bsig2 bsig1 bsig0 vb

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

* BOTTOM-PLATE SWITCHES
xbsig4 bsig4 boost AIN VSS sg13_lv_nmos w=4u l=0.13u $ 400 ohm at slow with AIN at VDD, injection
xbsig3 bsig3 boost AIN VSS sg13_lv_nmos w=4u l=0.13u
xbsig2 bsig2 boost AIN VSS sg13_lv_nmos w=4u l=0.13u
xbsig1 bsig1 boost AIN VSS sg13_lv_nmos w=4u l=0.13u
xbsig0 bsig0 boost AIN VSS sg13_lv_nmos w=4u l=0.13u

* reference dummies
* Held on, so the reference plate sees the junction and on-resistance of S_B. The five share a
* 1 kohm return to VSS, like the signal plates share the source behind AIN, so the top-plate
* switches kick both plates of a pair alike as they open.
xbref4 bref4 VDD referencereturn VSS sg13_lv_nmos w=4u l=0.13u $ matches S_B
xbref3 bref3 VDD referencereturn VSS sg13_lv_nmos w=4u l=0.13u
xbref2 bref2 VDD referencereturn VSS sg13_lv_nmos w=4u l=0.13u
xbref1 bref1 VDD referencereturn VSS sg13_lv_nmos w=4u l=0.13u
xbref0 bref0 VDD referencereturn VSS sg13_lv_nmos w=4u l=0.13u
xreturn referencereturn VSS VSS rppd w=2u l=7.7u $ 1 kohm, the input source

* CONNECT SWITCH
xconn bsig4 con4 n32 VSS sg13_lv_nmos w=2u l=0.13u $ helps only at typical and fast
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
xinput bbot boost AIN VSS sg13_lv_nmos w=2u l=0.13u $ capacitor bottom onto AIN within 0.3 ns

* control of the top device
* xcontroltop lifts bcontrol to btop once boost has fallen by a threshold. Without it xtop drains
* the capacitor into the release, its bottom follows, and xinput drags AIN and the bottom plates.
xcontrolup bcontrol sb VDD VDD sg13_lv_pmos w=2u l=0.13u $ beats xcontrolfollow at turn-off
xcontroltop bcontrol boost btop btop sg13_lv_pmos w=1u l=0.13u $ loses to xcontrolkick at turn-on
xcontrolkick bcontrol sb bbot VSS sg13_lv_nmos w=2u l=0.13u $ beats xcontroltop at turn-on
xcontrolfollow bcontrol boost bbot VSS sg13_lv_nmos w=0.5u l=0.13u $ passes AIN up to VDD

* release of boost
* The cascode splits the 2 VDD of boost, and bmiddle is held at VDD in track for the same reason.
* While boost falls with AIN at VDD the cascode still sees up to 1.8 V from drain to source.
xcascode boost VDD bmiddle VSS sg13_lv_nmos w=4u l=0.13u $ opens S_B within 0.15 ns
xrelease bmiddle sbb VSS VSS sg13_lv_nmos w=4u l=0.13u
xmiddleup bmiddle sbb VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ minimum, no load in track

* VB DIVIDER
* 0.69 VDD at about 15 uW
xdivideron dividertop pd VDD VDD sg13_lv_pmos w=2u l=0.13u $ 0.5 % of the upper leg
xdividerupper dividertop vb VSS rppd w=0.5u l=56u $ 29 kohm
xdividerlower vb VSS VSS rppd w=0.5u l=131u $ 67 kohm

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
