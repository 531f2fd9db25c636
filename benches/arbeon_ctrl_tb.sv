// Self-checking testbench of the step controller on the behavioural front end.
`timescale 1ns / 1ps

module arbeon_ctrl_tb;

  localparam real PERIOD_NS = 4000.0;   // 250 kHz
  localparam int  WINDOW    = 16;
  localparam int  LATENCY   = WINDOW + 4;   // synchroniser, last sample and event register
  localparam int  QUIET     = 4 * WINDOW;

  logic       clk     = 1'b0;
  logic       rst_n   = 1'b0;
  logic       cut_set = 1'b0;
  logic [1:0] glitch  = 2'b00;
  real        temp_c  = 27.0;

  logic [1:0] m;
  logic       cut;
  logic [1:0] m_code;
  logic       m_event;

  // M keeps reading high for 45 us after CUT clears, most of a 64 us window.
  arbeon_fe_logic #(.RELEASE_NS(40000.0)) front_end (.temp_c, .cut, .glitch, .m);

  arbeon_ctrl dut (.clk, .rst_n, .m, .cut_set, .cut, .m_code, .m_event);

  always #(PERIOD_NS / 2) clk = ~clk;

  // MONITORS
  // Outputs are sampled on the falling edge, half a period after they change.
  int         failures      = 0;
  int         cycle         = 0;
  int         events        = 0;
  int         event_cycle   = 0;
  int         m_change_cycle = 0;
  bit         monitoring    = 1'b0;
  logic [1:0] code_before;
  logic       event_before  = 1'b0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL cycle %0d: %s", cycle, what);
    end
  endtask

  always @(m) m_change_cycle = cycle;

  always @(negedge clk) begin
    cycle++;
    if (monitoring) begin
      if (m_event) begin
        events++;
        event_cycle = cycle;
      end
      check(^{m_code, m_event, cut} !== 1'bx, "an output is unknown");
      check(m_event === (m_code !== code_before), "m_event and a change of m_code disagree");
      check(!(m_event && event_before), "m_event is longer than one cycle");
    end
    code_before  = m_code;
    event_before = m_event;
  end

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // CASES
  task automatic release_reset(input real temp, input logic [1:0] code, input string name);
    monitoring = 1'b0;
    rst_n      = 1'b0;
    temp_c     = temp;
    cycles(4);
    rst_n = 1'b1;
    cycles(1);
    check(m_code === code, $sformatf("%s: m_code %0d after reset, expected %0d", name, m_code, code));
    events     = 0;
    monitoring = 1'b1;
    cycles(QUIET);
    check(events == 0, $sformatf("%s: %0d m_event after reset", name, events));
    check(m_code === code, $sformatf("%s: m_code %0d, expected %0d", name, m_code, code));
  endtask

  // A glitch that reset loads is a code of its own, and its correction is reported.
  task automatic release_reset_in_glitch(input logic [1:0] bits, input string name);
    logic [1:0] code;
    monitoring = 1'b0;
    code       = m_code;
    rst_n      = 1'b0;
    cycles(2);
    glitch = bits;
    cycles(4);
    rst_n = 1'b1;
    cycles(1);
    glitch = 2'b00;
    check(m_code !== code, $sformatf("%s: reset did not load the glitch", name));
    events     = 0;
    monitoring = 1'b1;
    cycles(QUIET);
    check(events == 1, $sformatf("%s: %0d m_event after reset, expected 1", name, events));
    check(m_code === code, $sformatf("%s: m_code %0d, expected %0d", name, m_code, code));
  endtask

  task automatic step(input real temp, input logic [1:0] code, input string name);
    int latency;
    events = 0;
    temp_c = temp;
    cycles(QUIET);
    latency = event_cycle - m_change_cycle;
    check(events == 1, $sformatf("%s: %0d m_event, expected 1", name, events));
    check(m_code === code, $sformatf("%s: m_code %0d, expected %0d", name, m_code, code));
    check(events != 1 || (latency >= WINDOW && latency <= LATENCY),
          $sformatf("%s: m_event %0d cycles after M changed, expected %0d to %0d", name, latency, WINDOW,
                    LATENCY));
  endtask

  task automatic pulse(input logic [1:0] bits, input real width, input int expected, input string name);
    logic [1:0] code;
    code   = m_code;
    events = 0;
    glitch = bits;
    #(width * PERIOD_NS);
    glitch = 2'b00;
    cycles(QUIET);
    check(events == expected, $sformatf("%s: %0d m_event, expected %0d", name, events, expected));
    check(m_code === code, $sformatf("%s: m_code %0d, expected %0d", name, m_code, code));
  endtask

  task automatic cut_out(input int length, input real warm_to, input logic [1:0] code_after, input string name);
    logic [1:0] code;
    logic [1:0] m_before;
    bit         high_seen;
    code      = m_code;
    m_before  = m;
    events    = 0;
    high_seen = 1'b0;
    cut_set   = 1'b1;
    cycles(2);
    check(cut === 1'b1, $sformatf("%s: CUT not set", name));
    for (int i = 0; i < length; i++) begin
      if (i == length / 2) temp_c = warm_to;
      cycles(1);
      high_seen |= m > m_before;
      check(m_code === code, $sformatf("%s: m_code moved to %0d while CUT is set", name, m_code));
    end
    check(high_seen, $sformatf("%s: M never read high while CUT was set", name));
    cut_set = 1'b0;
    cycles(2);
    check(cut === 1'b0, $sformatf("%s: CUT not cleared", name));
    cycles(WINDOW - 2);
    check(m_code === code, $sformatf("%s: m_code %0d within a window of CUT clearing", name, m_code));
    cycles(QUIET);
    check(events == (code_after != code), $sformatf("%s: %0d m_event after CUT", name, events));
    check(m_code === code_after, $sformatf("%s: m_code %0d, expected %0d", name, m_code, code_after));
  endtask

  // SEQUENCE
  initial begin
    release_reset(90.0, 2'd2, "reset at M = 10");
    release_reset(50.0, 2'd1, "reset at M = 9");
    release_reset(27.0, 2'd0, "reset at M = 8");
    release_reset_in_glitch(2'b01, "reset released in a glitch at M = 8");

    step(50.0, 2'd1, "step 8 to 9");
    step(90.0, 2'd2, "step 9 to 10");
    step(50.0, 2'd1, "step 10 to 9");
    step(27.0, 2'd0, "step 9 to 8");

    pulse(2'b01, 1.0, 0, "glitch of one cycle at M = 8");
    pulse(2'b01, WINDOW - 1.0, 0, "glitch of 15 cycles at M = 8");
    pulse(2'b01, WINDOW, 2, "pulse of 16 cycles at M = 8");

    cut_out(3 * WINDOW, 27.0, 2'd0, "CUT at M = 8");

    step(50.0, 2'd1, "step 8 to 9 after CUT");
    pulse(2'b01, WINDOW - 1.0, 0, "glitch to M = 8 of 15 cycles at M = 9");
    pulse(2'b10, WINDOW - 1.0, 0, "glitch to M = 10 of 15 cycles at M = 9");

    temp_c = 62.0;
    cycles(QUIET);
    check(events == 0 && m_code === 2'd1, "no step from 50 to 62 C");
    cut_out(3 * WINDOW, 62.0, 2'd1, "CUT at 62 C, M = 9");
    cut_out(3 * WINDOW, 27.0, 2'd0, "CUT with a step 9 to 8 while set");

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(2e4 * PERIOD_NS);
    $display("FAIL the sequence did not end");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
