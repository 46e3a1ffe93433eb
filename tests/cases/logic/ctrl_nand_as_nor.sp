* eurypa control logic with its NAND swapped for a NOR

* The routed netlist of ip/ctrl.sp with one cell exchanged, which the equivalence check must refuse.
.subckt eurypa_ctrl EN PUMP_EN TEST BIAS_EN PUMP_OFF DET_OFF VDDL VSS
xbias_en BIAS_EN EN VDDL VSS sg13g2_buf_1
xdet_off DET_OFF EN TEST VDDL VSS sg13g2_nor2_1
xpump_off PUMP_OFF PUMP_EN EN VDDL VSS sg13g2_nor2b_2

* estimated wire loads
cw_bias BIAS_EN VSS 5f
cw_pump PUMP_OFF VSS 8f
cw_detoff DET_OFF VSS 5f
.ends eurypa_ctrl
