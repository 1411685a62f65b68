* rx_core: quad A with its final LO stage, and the four amplifier phases
* phase k = 0, 90, 180, 270 deg gives out0..out3 = I+, Q+, I-, Q-

.subckt rx_core rf_a lo_in0 lo_in1 lo_in2 lo_in3 x2_0 x2_1 x2_2 x2_3 vb2 vbp fs
+ out0 out1 out2 out3 vdd vdd_lo vss

* quad A and its drivers
xdrv_a lo_in0 lo_in1 lo_in2 lo_in3 ga0 ga1 ga2 ga3 vdd_lo vss lo_driver_a
xquad_a rf_a ga0 ga1 ga2 ga3 x1_0 x1_1 x1_2 x1_3 vss switch_quad_a

* phase 0
xa1_0 x1_0 y1_0 vdd vss a1_amp
xa2_0 x1_0 x2_0 out0 vb2 vss fs a2_stage
xm3_0 y1_0 out0 vbp vdd vss m3_combiner

* phase 90
xa1_1 x1_1 y1_1 vdd vss a1_amp
xa2_1 x1_1 x2_1 out1 vb2 vss fs a2_stage
xm3_1 y1_1 out1 vbp vdd vss m3_combiner

* phase 180
xa1_2 x1_2 y1_2 vdd vss a1_amp
xa2_2 x1_2 x2_2 out2 vb2 vss fs a2_stage
xm3_2 y1_2 out2 vbp vdd vss m3_combiner

* phase 270
xa1_3 x1_3 y1_3 vdd vss a1_amp
xa2_3 x1_3 x2_3 out3 vb2 vss fs a2_stage
xm3_3 y1_3 out3 vbp vdd vss m3_combiner

.ends rx_core
