* one switch of each quad, swept by its gate source vsweep_a or vsweep_b for the quad's
* thresholds. Source and drain follow the bench's nodes level_a and level_b through ideal
* buffers, 1 mV apart, so the switch loads nothing; the other three have no voltage across them.

esweep_a sweep_a 0 level_a 0 1
vsweep_a_ds sweep_a_d sweep_a 1m
vsweep_a_i sweep_a_d sweep_a_x 0
vsweep_a sweep_a_g 0 0
xsweep_a sweep_a sweep_a_g 0 0 0 sweep_a_x sweep_a sweep_a sweep_a 0 switch_quad_a

esweep_b sweep_b 0 level_b 0 1
vsweep_b_ds sweep_b_d sweep_b 1m
vsweep_b_i sweep_b_d sweep_b_x 0
vsweep_b sweep_b_g 0 0
xsweep_b sweep_b sweep_b_g 0 0 0 sweep_b_x sweep_b sweep_b sweep_b 0 switch_quad_b
