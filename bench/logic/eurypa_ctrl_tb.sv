// eurypa control logic testbench

`timescale 1ns / 1ps

module eurypa_ctrl_tb;

  logic en, pump_en, test;
  logic bias_en, pump_off, det_off;
  int failures = 0;
  int checks = 0;

  eurypa_ctrl dut (
    .EN(en), .PUMP_EN(pump_en), .TEST(test),
    .BIAS_EN(bias_en), .PUMP_OFF(pump_off), .DET_OFF(det_off)
  );

  // Mode table: bias, pump and detector for each input state. PUMP_OFF high shorts the pump
  // node, which is wanted only while the bias runs, so with EN low the switch stays open.
  function automatic logic [2:0] reference(input logic [2:0] inputs);
    casez (inputs)  // EN, PUMP_EN, TEST to bias, pump, detector
      3'b0??:  return 3'b000;
      3'b110:  return 3'b110;
      3'b100:  return 3'b100;
      3'b1?1:  return {1'b1, inputs[1], 1'b1};
      default: return 3'bxxx;
    endcase
  endfunction

  task automatic apply_and_check(input logic [2:0] inputs, input string label);
    logic bias, pump, detector;
    logic expected_bias_en, expected_pump_off, expected_det_off;

    {en, pump_en, test} = inputs;
    #10;

    {bias, pump, detector} = reference(inputs);
    expected_bias_en  = bias;
    expected_pump_off = bias & ~pump;
    expected_det_off  = ~detector;

    checks++;
    if (bias_en !== expected_bias_en || pump_off !== expected_pump_off || det_off !== expected_det_off) begin
      failures++;
      $display("mismatch %s: EN=%b PUMP_EN=%b TEST=%b gives BIAS_EN=%b PUMP_OFF=%b DET_OFF=%b, expected %b %b %b",
               label, en, pump_en, test, bias_en, pump_off, det_off,
               expected_bias_en, expected_pump_off, expected_det_off);
    end
  endtask

  initial begin
    // check every input state
    $display("logic bench: every input state");
    for (int state = 0; state < 8; state++)
      apply_and_check(state[2:0], "state");

    // check every transition between two states
    $display("logic bench: every transition");
    for (int from = 0; from < 8; from++)
      for (int to = 0; to < 8; to++)
        if (from != to) begin
          apply_and_check(from[2:0], "before transition");
          apply_and_check(to[2:0], "after transition");
        end

    $display("logic bench: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
