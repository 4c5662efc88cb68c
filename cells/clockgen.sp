.subckt clockgen VDD VSS CLK PD st stb sb sbb con4 con4b rst vbst pdi pdib

* POWER-DOWN BUFFERS
xpdib pdib PD VDD VSS sg13g2_inv_2 $ analog blocks and the receiver
xpdi pdi pdib VDD VSS sg13g2_inv_2

* CLOCK RECEIVER
* CLK is gated off at the first gate to keep the chain still in power-down
xreceive clockn CLK pdib VDD VSS sg13g2_nand2_1
xclock clock clockn VDD VSS sg13g2_inv_2 $ tap line and three gates

* DELAY LINE
* Long-channel inverter pairs, about 0.15 ns per tap at typical
xdelay1n delay1 clock VSS VSS sg13_lv_nmos w=0.5u l=0.25u $ sets the tap spacing
xdelay1p delay1 clock VDD VDD sg13_lv_pmos w=1u l=0.25u
xtap1n tap1 delay1 VSS VSS sg13_lv_nmos w=0.5u l=0.25u
xtap1p tap1 delay1 VDD VDD sg13_lv_pmos w=1u l=0.25u
xdelay2n delay2 tap1 VSS VSS sg13_lv_nmos w=0.5u l=0.25u
xdelay2p delay2 tap1 VDD VDD sg13_lv_pmos w=1u l=0.25u
xtap2n tap2 delay2 VSS VSS sg13_lv_nmos w=0.5u l=0.25u
xtap2p tap2 delay2 VDD VDD sg13_lv_pmos w=1u l=0.25u
xdelay3n delay3 tap2 VSS VSS sg13_lv_nmos w=0.5u l=0.25u
xdelay3p delay3 tap2 VDD VDD sg13_lv_pmos w=1u l=0.25u
xtap3n tap3 delay3 VSS VSS sg13_lv_nmos w=0.5u l=0.25u
xtap3p tap3 delay3 VDD VDD sg13_lv_pmos w=1u l=0.25u
xdelay4n delay4 tap3 VSS VSS sg13_lv_nmos w=0.5u l=0.25u
xdelay4p delay4 tap3 VDD VDD sg13_lv_pmos w=1u l=0.25u
xtap4n tap4 delay4 VSS VSS sg13_lv_nmos w=0.5u l=0.25u
xtap4p tap4 delay4 VDD VDD sg13_lv_pmos w=1u l=0.25u

* TRACK
* sb falls with the clock and st a tap later, so S_B opens while S_T still holds the top plates at
* VB and the S_B charge lands on the whole 150 fF. Both rise with tap2.
xsbn sbn clock tap2 VDD VSS sg13g2_nand2_1
xsb sb sbn VDD VSS sg13g2_inv_1
xstb1 stb tap2 tap3 VDD VSS sg13g2_nand2_2 $ two in parallel for ten 8 um gates
xstb2 stb tap2 tap3 VDD VSS sg13g2_nand2_2
xst st stb VDD VSS sg13g2_inv_4 $ ten top-plate dummies

* sbb releases the boost once st has fallen, a tap after sb, so that the S_B gates are already
* low and no boost collapse reaches AIN through S_B or the capacitor's input switch. It falls as
* sb and st rise.
xsbb sbb sb st VDD VSS sg13g2_nor2_1 $ bootstrap release

* CONNECT AND RELEASE
* con4 falls with the rst rise, a tap before sb rises, and rises a tap after st falls
xcon4 con4 clock tap4 pdi VDD VSS sg13g2_nor3_2 $ rises through three PMOS
xcon4b con4b con4 VDD VSS sg13g2_inv_1
* rst falls with con4, so that the stage of comparator 4 starts with its plate step. Every latch
* stays in reset until its own release.
xrstn rstn clock tap4 pdi VDD VSS sg13g2_nor3_1
xrst rst rstn VDD VSS sg13g2_inv_4 $ 60 fF of latch resets and chain gates

* START-UP TIMER
* rppd into a MOS capacitor, emptied by PD so that every release gets its full pulse
xtimeron timercharge pdi VDD VDD sg13_lv_pmos w=0.5u l=0.5u $ long for leakage in power-down
xtimerr timercharge timer VSS rppd w=0.5u l=109u $ 56 kohm
xtimerreset timer pdi VSS VSS sg13_lv_nmos w=1u l=0.13u $ empties the capacitor within 20 ns
xtimercap VSS timer VSS VSS sg13_lv_nmos w=36u l=10u ng=4 $ 4.5 pF, 100 ns to the sense threshold
xsensen timern timer VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ long against crowbar on the slow ramp
xsensep timern timer VDD VDD sg13_lv_pmos w=0.5u l=0.5u
* Once the sense inverter has tripped, timer is pulled to VDD, so the capacitor does not go on
* charging through 56 kohm, with the sense inverter near its threshold, for the next 300 ns
* (8.5 uW at typical in the power bench's window, 150 to 350 ns after the release).
xtimerhold timer timern VDD VDD sg13_lv_pmos w=1u l=0.13u $ loses to xtimerreset in power-down
xexpired expired timern VDD VSS sg13g2_inv_1
xvbst vbst expired pdi VDD VSS sg13g2_nor2_1

.ends clockgen
