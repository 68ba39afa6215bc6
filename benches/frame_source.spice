* Bench frame source: clock, reset, start and the light of each frame
.subckt frame_source clk rst_n start done light vlogic vss
+ params: light1=0 light2=0 light3=0 light4=0 light5=0 light6=0 light7=0

* 1 MHz clock, rising edges at 0.5 us + n us
vclock clock_source vss pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclock clock_source clk 2k

* Reset
vreset reset_source vss pwl(0 0 2u 0 2.002u {vdd})
rreset reset_source rst_n 2k

* Start
* The first start covers the edge at 4.5 us. After that start follows done,
* which is high for exactly one cycle when start comes back on it, so every
* frame starts on the edge after the last one finished.
vfirst first_source vss pwl(0 0 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0)
rfirst first_source first 2k
xstart done first vss vss vlogic vlogic start sky130_fd_sc_hd__or2_1

* Frame counter
* Each done cycle adds about 1 V to frames, so v(frames) counts finished frames.
.param frame_current={1u / vdd}
bframes vss frames i = {frame_current} * v(done, vss)
cframes frames vss 1p
rframes frames vss 1T

* Light
* The level steps while done is high and the comparator sleeps. ngspice spells
* out a braced difference in a B-source term by term, so the steps are params.
* A sixth or seventh level left at 0 keeps the level before it, so a five-frame
* bench sees its fifth light to the end.
.param step2={light2 - light1} step3={light3 - light2}
.param step4={light4 - light3} step5={light5 - light4}
.param level6={light6 > 0 ? light6 : light5}
.param level7={light7 > 0 ? light7 : level6}
.param step6={level6 - light5} step7={level7 - level6}
blight light vss v = {light1}
+ + {step2} * u2(2 * v(frames, vss) - 0.5)
+ + {step3} * u2(2 * v(frames, vss) - 2.5)
+ + {step4} * u2(2 * v(frames, vss) - 4.5)
+ + {step5} * u2(2 * v(frames, vss) - 6.5)
+ + {step6} * u2(2 * v(frames, vss) - 8.5)
+ + {step7} * u2(2 * v(frames, vss) - 10.5)
.ends frame_source
