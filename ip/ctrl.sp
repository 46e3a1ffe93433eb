* eurypa control logic

* BIAS_EN = EN, PUMP_OFF = EN and not PUMP_EN, DET_OFF = not (EN and TEST)
.subckt eurypa_ctrl EN PUMP_EN TEST BIAS_EN PUMP_OFF DET_OFF VDDL VSS
xbias BIAS_EN EN VDDL VSS sg13g2_buf_2
* nor2b gives EN and not PUMP_EN in one cell; the _2 drive charges the pump switch gate
xpump PUMP_OFF PUMP_EN EN VDDL VSS sg13g2_nor2b_2
xdetoff DET_OFF EN TEST VDDL VSS sg13g2_nand2_1

* estimated wire loads
cw_bias BIAS_EN VSS 5f
cw_pump PUMP_OFF VSS 8f
cw_detoff DET_OFF VSS 5f
.ends eurypa_ctrl
