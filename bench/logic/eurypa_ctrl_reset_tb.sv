// eurypa control logic reset test

`timescale 1ns / 1ps

module eurypa_ctrl_reset_tb;

  logic en, pump_en, test;
  wire bias_en, pump_off, det_off;
  int unknowns = 0;
  int checks = 0;

  eurypa_ctrl dut (
    .EN(en), .PUMP_EN(pump_en), .TEST(test),
    .BIAS_EN(bias_en), .PUMP_OFF(pump_off), .DET_OFF(det_off)
  );

  task automatic check_known(input string label);
    checks++;
    // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known, so the
    // outputs are tested by their XOR reduction, which is x when any bit is x or z.
    if ((^{bias_en, pump_off, det_off}) === 1'bx) begin
      unknowns++;
      $display("unknown output %s: EN=%b PUMP_EN=%b TEST=%b gives BIAS_EN=%b PUMP_OFF=%b DET_OFF=%b",
               label, en, pump_en, test, bias_en, pump_off, det_off);
    end
  endtask

  initial begin
    // Hold EN low from power-up and leave the other pins unknown, then floating. The reset
    // state must not depend on pins that the chip may not have driven yet.
    $display("reset test: power-up with EN low");
    en = 1'b0;
    pump_en = 1'bx;
    test = 1'bx;
    #1 check_known("at power-up, others x");
    pump_en = 1'bz;
    test = 1'bz;
    #1 check_known("at power-up, others z");
    for (int state = 0; state < 4; state++) begin
      {pump_en, test} = state[1:0];
      #1 check_known("with EN low");
    end

    // step through every transition between driven states
    $display("reset test: every input change");
    for (int from = 0; from < 8; from++)
      for (int to = 0; to < 8; to++)
        if (from != to) begin
          {en, pump_en, test} = from[2:0];
          #1 check_known("before change");
          {en, pump_en, test} = to[2:0];
          #1 check_known("after change");
        end

    $display("reset test: %0d checks", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
