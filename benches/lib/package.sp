* supplies and ground through the package, the board at node 0
vsup sup 0 {vdd}
lpkg sup sup_l 0.5n
rpkg sup_l vdd 0.2
vsup_lo sup_lo 0 {vdd}
lpkg_lo sup_lo sup_lo_l 0.5n
rpkg_lo sup_lo_l vdd_lo 0.2
lpkg_ss 0 ss_l 0.5n
rpkg_ss ss_l vss 0.2
