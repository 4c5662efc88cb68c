clock chain events, start-up pulse and power-down current
.include ../cells/clockgen.sp
.include ../cells/trackhold.sp

* SUPPLIES
* separate sources so that each block's current can be read
vclock vddclock 0 {vdd}
vhold vddhold 0 {vdd}
vbench vdd 0 {vdd}

* STIMULUS
* 40 MHz, high for the first quarter, PD released in the middle of a period
vclk clksource 0 pulse(0 {vdd} 0 100p 100p 6.15n 25n)
rclk clksource clk 200
vpd pdsource 0 pwl(0 {vdd} 412.5n {vdd} 412.6n 0)
rpd pdsource pd 200

* DEVICE UNDER TEST
xclockgen vddclock 0 clk pd st stb sb sbb con4 con4b rst vbst pdi pdib clockgen

* LOADS
* the track-and-hold is the real load of st, stb, sb, sbb, con4, con4b and vbst
vain ain 0 0.75
vn32 n32 0 0.75
xhold vddhold 0 ain n32 st stb sb sbb con4 con4b vbst pdi pdib
+ tsig4 tsig3 tsig2 tsig1 tsig0 tref4 tref3 tref2 tref1 tref0 bsig3 bsig2 bsig1 bsig0 vb con4 con4 con4 con4 trackhold
* latch resets and chain gates of the bank, and the pd inputs of the other blocks
xrstload rst 0 cparasitic c=60f
xpdiload pdi 0 cparasitic c=50f
xpdibload pdib 0 cparasitic c=50f

.options method=gear reltol=1e-4 rshunt=1e12
.save v(vdd) v(clk) v(pd) v(st) v(stb) v(sb) v(con4) v(rst) v(vbst) v(vb) i(vclock) i(vhold)

.control
tran 50p 580n
let vh = v(vdd)[0]/2

* events of the period that starts at 550 ns
meas tran trst trig v(clk) val=$&vh rise=1 td=549n targ v(rst) val=$&vh rise=1 td=549n
meas tran tst trig v(clk) val=$&vh rise=1 td=549n targ v(st) val=$&vh rise=1 td=549n
meas tran tsb trig v(clk) val=$&vh rise=1 td=549n targ v(sb) val=$&vh rise=1 td=549n
meas tran tcon4off trig v(con4) val=$&vh fall=1 td=549n targ v(sb) val=$&vh rise=1 td=549n
meas tran tsbfall trig v(clk) val=$&vh fall=1 td=549n targ v(sb) val=$&vh fall=1 td=549n
meas tran tstfall trig v(sb) val=$&vh fall=1 td=549n targ v(st) val=$&vh fall=1 td=549n
meas tran tstbrise trig v(sb) val=$&vh fall=1 td=549n targ v(stb) val=$&vh rise=1 td=549n
meas tran tcon4on trig v(st) val=$&vh fall=1 td=549n targ v(con4) val=$&vh rise=1 td=549n
meas tran trstcon4 trig v(con4) val=$&vh rise=1 td=549n targ v(rst) val=$&vh fall=1 td=549n
meas tran trstfall trig v(clk) val=$&vh fall=1 td=549n targ v(rst) val=$&vh fall=1 td=549n

meas tran tcon4rise trig v(clk) val=$&vh rise=1 td=549n targ v(con4) val=$&vh rise=1 td=549n
let con4_rise_ns = tcon4rise*1e9

* start-up pulse
meas tran tvbst trig v(vbst) val=$&vh rise=1 td=400n targ v(vbst) val=$&vh fall=1 td=400n
meas tran tvbstdelay trig v(pd) val=$&vh fall=1 targ v(vbst) val=$&vh rise=1 td=400n

* power-down current over ten periods after 150 ns
meas tran iclock avg i(vclock) from=150n to=400n
meas tran ihold avg i(vhold) from=150n to=400n
meas tran vbrun find v(vb) at=549n

let rst_rise_ns = trst*1e9
let st_rise_ns = tst*1e9
let sb_rise_ns = tsb*1e9
let con4_fall_to_sb_rise_ns = tcon4off*1e9
let sb_fall_ns = tsbfall*1e9
let st_fall_after_sb_ns = tstfall*1e9
let stb_rise_after_sb_ns = tstbrise*1e9
let con4_rise_after_st_ns = tcon4on*1e9
let rst_fall_after_con4_ns = trstcon4*1e9
let rst_fall_ns = trstfall*1e9
let vbst_width_ns = tvbst*1e9
let vbst_delay_ns = tvbstdelay*1e9
let clockgen_pd_current_ua = -iclock*1e6
let trackhold_pd_current_ua = -ihold*1e6
echo "rst_rise_ns = $&rst_rise_ns"
echo "st_rise_ns = $&st_rise_ns"
echo "sb_rise_ns = $&sb_rise_ns"
echo "con4_fall_to_sb_rise_ns = $&con4_fall_to_sb_rise_ns"
echo "sb_fall_ns = $&sb_fall_ns"
echo "st_fall_after_sb_ns = $&st_fall_after_sb_ns"
echo "stb_rise_after_sb_ns = $&stb_rise_after_sb_ns"
echo "con4_rise_after_st_ns = $&con4_rise_after_st_ns"
echo "rst_fall_after_con4_ns = $&rst_fall_after_con4_ns"
echo "rst_fall_ns = $&rst_fall_ns"
echo "vbst_width_ns = $&vbst_width_ns"
echo "vbst_delay_ns = $&vbst_delay_ns"
echo "clockgen_pd_current_ua = $&clockgen_pd_current_ua"
echo "trackhold_pd_current_ua = $&trackhold_pd_current_ua"
echo "vb_running_v = $&vbrun"
echo "con4_rise_ns = $&con4_rise_ns"
.endc
.end
