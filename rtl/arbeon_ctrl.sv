// Step controller that filters the front end's M and drives its CUT pin.
module arbeon_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] m,        // asynchronous, from the front end
  input  logic       cut_set,
  output logic       cut,
  output logic [1:0] m_code,
  output logic       m_event
);

  localparam int WINDOW = 16;

  // RESET SYNCHRONISER
  logic reset_meta;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

  // M SYNCHRONISER
  // The three stages have no reset, so that the filtered code can load a known M while
  // reset is held.
  logic [1:0] m_meta;
  logic [1:0] m_sync;
  logic [1:0] m_last;

  always_ff @(posedge clk) begin
    m_meta <= m;
    m_sync <= m_meta;
    m_last <= m_sync;
  end

  // CUT REGISTER
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) cut <= 1'b0;
    else          cut <= cut_set;

  // STABILITY FILTER
  // stable_count reaches WINDOW - 1 once m_last holds the sixteenth equal sample. It is
  // cleared while CUT is set, so the code holds for a whole window after CUT clears,
  // which M needs to come back from reading high.
  logic [3:0] stable_count;
  logic       window_full;

  assign window_full = stable_count == 4'(WINDOW - 1) && !cut;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                     stable_count <= '0;
    else if (cut || m_sync != m_last) stable_count <= '0;
    else if (!window_full)            stable_count <= stable_count + 4'd1;

  // FILTERED CODE
  // An event needs a full window, so none can follow a release of reset at a steady M.
  // reset_n also selects the load of m_filtered, so its asynchronous assertion can upset
  // m_filtered for one cycle, inside reset and with m_event held low.
  logic [1:0] m_filtered;

  always_ff @(posedge clk)
    if (!reset_n || window_full) m_filtered <= m_last;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) m_event <= 1'b0;
    else          m_event <= window_full && m_last != m_filtered;

  assign m_code = {1'b0, m_filtered[0]} + {1'b0, m_filtered[1]};

endmodule
