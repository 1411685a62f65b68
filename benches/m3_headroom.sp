m3 headroom of one baseband phase at the compression row's input level

* the wanted signal at x1 and, in anti-phase, at x2, each through the source that
* the quads present; x2's DC returns to the centre tap as through quad B
.param p_dbm = {p_comp_dbm}
.param p_small_dbm = -60
* port to X1 is about +1 dB (the plan's budget: port to S1 +3.5 dB, S1 to X1 -2.5 dB)
.param port_to_x1 = 1.12
.param amp = {port_to_x1 * sqrt(8 * 50 * 1e-3 * pwr(10, p_dbm / 10)) / 2}
.param r_src = 300
.csparam f_bb_v = {f_if}
.csparam amp_large_v = {port_to_x1 * sqrt(8 * 50 * 1e-3 * pwr(10, p_comp_dbm / 10)) / 2}
.csparam amp_small_v = {port_to_x1 * sqrt(8 * 50 * 1e-3 * pwr(10, p_small_dbm / 10)) / 2}
.csparam p_small_v = {p_small_dbm}

vdd vdd 0 {vdd}
xbias vb2 vbp fs vdd 0 bias
xa1 x1 y1 vdd 0 a1_amp
xa2 x1 x2 z vb2 0 fs a2_stage
xm3 y1 z vbp vdd 0 m3_combiner
cz z 0 0.5p

vsp sp 0 dc 0 sin(0 {amp * (1 + r_src / 1k)} {f_if})
rsp sp spr {r_src}
cblock spr x1 10n
vsn sn 0 dc 0 sin(0 {-amp} {f_if})
rsn sn x2 100

.control
set num_threads=1
save x1 x2 z @m.xm3.xm3a.msky130_fd_pr__nfet_03v3_nvt[id]
op
let i_m3_dc_ua = @m.xm3.xm3a.msky130_fd_pr__nfet_03v3_nvt[id] * 1e6
echo "i_m3_dc_ua = $&i_m3_dc_ua"
set i_m3_dc = "$&i_m3_dc_ua"

* ten baseband periods, the last four read, large tone first
let t_bb = 1 / f_bb_v
let t_stop = 10 * t_bb
let t_start = 6 * t_bb
let t_step = t_bb / 400
set t_stop = "$&t_stop"
set t_start = "$&t_start"
set t_step = "$&t_step"
let t_mid = 8 * t_bb
set t_mid = "$&t_mid"
tran $t_step $t_stop $t_start $t_step
let i_m3 = @m.xm3.xm3a.msky130_fd_pr__nfet_03v3_nvt[id]
meas tran i_m3_min min i_m3

* DC drift across the read window: the mean of its first and second halves
meas tran z_first avg v(z) from=$t_start to=$t_mid
meas tran z_second avg v(z) from=$t_mid to=$t_stop
meas tran x1_first avg v(x1) from=$t_start to=$t_mid
meas tran x1_second avg v(x1) from=$t_mid to=$t_stop
let drift_z = abs(z_second - z_first)
let drift_x1 = abs(x1_second - x1_first)
let dc_drift_mv = 1e3 * ((drift_z gt drift_x1) * drift_z + (drift_z le drift_x1) * drift_x1)
echo "dc_drift_mv = $&dc_drift_mv"
let i_m3_min_ua = i_m3_min * 1e6
let m3_share = i_m3_min_ua / $i_m3_dc
echo "i_m3_min_ua = $&i_m3_min_ua"
echo "m3_share = $&m3_share"
set m3_share = "$&m3_share"
linearize v(z) v(x1)
let w = 2 * pi * f_bb_v * time
let z_large = 2 * sqrt(mean(v(z) * sin(w))^2 + mean(v(z) * cos(w))^2)
let x1_large = 2 * sqrt(mean(v(x1) * sin(w))^2 + mean(v(x1) * cos(w))^2)
let x1_amp_mv = x1_large * 1e3
let z_amp_mv = z_large * 1e3
echo "x1_amp_mv = $&x1_amp_mv"
echo "z_amp_mv = $&z_amp_mv"
set gain_large = "$&z_large"

alterparam p_dbm = $&p_small_v
reset
tran $t_step $t_stop $t_start $t_step
linearize v(z)
let w = 2 * pi * f_bb_v * time
let z_small = 2 * sqrt(mean(v(z) * sin(w))^2 + mean(v(z) * cos(w))^2)
let gain_change_db = 20 * log10(($gain_large / amp_large_v) / (z_small / amp_small_v))
echo "gain_change_db = $&gain_change_db"

* starved: M3's current falls below a fifth of its quiescent value within the cycle
let m3_ok = $m3_share ge 0.2
echo "m3_ok = $&m3_ok"
.endc
.end
