// eurypa control logic

`timescale 1ns / 1ps

module eurypa_ctrl (
  input  logic EN,
  input  logic PUMP_EN,
  input  logic TEST,
  output logic BIAS_EN,
  output logic PUMP_OFF,
  output logic DET_OFF
);

  assign BIAS_EN  = EN;
  assign PUMP_OFF = EN & ~PUMP_EN;
  assign DET_OFF  = ~(EN & TEST);

endmodule
