bias start-up from a zero state, supply ramp over 10 us, LO held off

vdd vdd 0 pwl(0 0 10u {vdd})
xbias vb2 vbp fs vdd 0 bias

* four phases as loads, LO held off, so every switch is open
vlo lo 0 0
xquada rf lo lo lo lo x1_0 x1_1 x1_2 x1_3 0 switch_quad_a
xquadb s2 lo lo lo lo x2_0 x2_1 x2_2 x2_3 0 switch_quad_b
rs2 s2 0 1k
xa1_0 x1_0 y1_0 vdd 0 a1_amp
xa1_1 x1_1 y1_1 vdd 0 a1_amp
xa1_2 x1_2 y1_2 vdd 0 a1_amp
xa1_3 x1_3 y1_3 vdd 0 a1_amp
xa2_0 x1_0 x2_0 z0 vb2 0 fs a2_stage
xa2_1 x1_1 x2_1 z1 vb2 0 fs a2_stage
xa2_2 x1_2 x2_2 z2 vb2 0 fs a2_stage
xa2_3 x1_3 x2_3 z3 vb2 0 fs a2_stage
xm3_0 y1_0 z0 vbp vdd 0 m3_combiner
xm3_1 y1_1 z1 vbp vdd 0 m3_combiner
xm3_2 y1_2 z2 vbp vdd 0 m3_combiner
xm3_3 y1_3 z3 vbp vdd 0 m3_combiner
cz0 z0 0 0.5p
cz1 z1 0 0.5p
cz2 z2 0 0.5p
cz3 z3 0 0.5p

* the running quad B returns each M2 current to the balun's centre tap through
* about 4 R_sw; here a bench resistor stands in for it, so v(x2_k) reads I_M2
rx2_0 x2_0 0 100
rx2_1 x2_1 0 100
rx2_2 x2_2 0 100
rx2_3 x2_3 0 100

* copy of one Z source, so that vbp is read as the current that it sets
vzrep zrep 0 0.5
xmpz_rep zrep vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 nf=1 mult=5 m=5
+ ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0

.control
set num_threads=1
save vb2 vbp fs x2_0 x2_1 x2_2 x2_3 i(vzrep) @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
tran 20n 60u 0 50n uic

* currents that set the bias: the reference, each M2, and the Z sources
let iref = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let im2_0 = v(x2_0) / 100
let im2_1 = v(x2_1) / 100
let im2_2 = v(x2_2) / 100
let im2_3 = v(x2_3) / 100
let ipz = i(vzrep)
let last = length(time) - 1
let iref_ua = iref[last] * 1e6
let im2_ua = im2_0[last] * 1e6
let ipz_ua = ipz[last] * 1e6
echo "iref_ua = $&iref_ua"
echo "im2_ua = $&im2_ua"
echo "ipz_ua = $&ipz_ua"

* last time after the ramp that any of them lies outside 5 percent of its final value
let outside = (abs(iref - iref[last]) gt 0.05 * abs(iref[last]))
let outside = outside + (abs(im2_0 - im2_0[last]) gt 0.05 * abs(im2_0[last]))
let outside = outside + (abs(im2_1 - im2_1[last]) gt 0.05 * abs(im2_1[last]))
let outside = outside + (abs(im2_2 - im2_2[last]) gt 0.05 * abs(im2_2[last]))
let outside = outside + (abs(im2_3 - im2_3[last]) gt 0.05 * abs(im2_3[last]))
let outside = outside + (abs(ipz - ipz[last]) gt 0.05 * abs(ipz[last]))
let late = (outside gt 0) * (time gt 10u) * (time - 10u)
let settle_us = abs(vecmax(late)) * 1e6

* fast-settling switches: the time after the ramp when fs falls through half the supply
meas tran fs_release when v(fs)=0.9 fall=1
let fs_release_us = (fs_release - 10u) * 1e6
echo "fs_release_us = $&fs_release_us"
if iref[last] ge 1u
  echo "settle_us = $&settle_us"
end
wrdata startup.dat v(fs) v(vbp) v(vb2) im2_0 ipz iref
.endc
.end
