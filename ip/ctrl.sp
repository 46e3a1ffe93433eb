* eurypa control logic

* Written by flow/netlist.py from the routed netlist of flow/run.sh. Do not edit by hand.
* BIAS_EN = EN, PUMP_OFF = EN and not PUMP_EN, DET_OFF = not (EN and TEST)
.subckt eurypa_ctrl EN PUMP_EN TEST BIAS_EN PUMP_OFF DET_OFF VDDL VSS
xbias_en BIAS_EN EN VDDL VSS sg13g2_buf_1
xdet_off DET_OFF EN TEST VDDL VSS sg13g2_nand2_1
xpump_off PUMP_OFF PUMP_EN EN VDDL VSS sg13g2_nor2b_2

* estimated wire loads
cw_bias BIAS_EN VSS 5f
cw_pump PUMP_OFF VSS 8f
cw_detoff DET_OFF VSS 5f
.ends eurypa_ctrl
