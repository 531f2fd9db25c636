// Reset test of the step controller from an unknown power-up state.
`timescale 1ns / 1ps

module arbeon_ctrl_reset_tb;

  localparam real PERIOD_NS = 4000.0;   // 250 kHz
  localparam int  HELD      = 4;        // shortest reset, in cycles
  localparam int  WATCHED   = 64;
  localparam int  COPIES    = 3;

  logic clk   = 1'b0;
  logic rst_n = 1'b0;

  logic [1:0] m       [COPIES] = '{2'b00, 2'b01, 2'b11};
  logic       cut_set [COPIES] = '{1'b0, 1'b1, 1'b0};
  logic       cut     [COPIES];
  logic [1:0] m_code  [COPIES];
  logic       m_event [COPIES];

  always #(PERIOD_NS / 2) clk = ~clk;

  // One copy for each M level, each starting with every register unknown.
  for (genvar i = 0; i < COPIES; i++) begin : copy
    arbeon_ctrl dut (
      .clk, .rst_n, .m(m[i]), .cut_set(cut_set[i]), .cut(cut[i]), .m_code(m_code[i]), .m_event(m_event[i])
    );
  end

  // WATCH
  function automatic bit unknown_bit(input logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  logic [3:0] seen  [COPIES] = '{4'b0000, 4'b0000, 4'b0000};
  int         count = 0;

  initial begin
    repeat (HELD) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (WATCHED) begin
      for (int i = 0; i < COPIES; i++)
        seen[i] |= {unknown_bit(m_code[i][1]), unknown_bit(m_code[i][0]), unknown_bit(m_event[i]),
                    unknown_bit(cut[i])};
      @(negedge clk);
    end
    for (int i = 0; i < COPIES; i++)
      for (int b = 0; b < 4; b++)
        if (seen[i][b]) begin
          $display("FAIL copy %0d: output %s unknown after reset", i,
                   b == 0 ? "cut" : b == 1 ? "m_event" : b == 2 ? "m_code[0]" : "m_code[1]");
          count++;
        end
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
