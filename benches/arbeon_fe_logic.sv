// Behavioural M of the front end against die temperature.
`timescale 1ns / 1ps

module arbeon_fe_logic #(
  parameter real RISE_LOW   = 35.0,    // C
  parameter real RISE_HIGH  = 75.0,    // C
  parameter real HYSTERESIS = 4.7,     // C, 7.8 mV at 1.65 mV/C
  parameter real CUT_SHIFT  = 15.0,    // C, Vs falls about 24 mV with Qd cut out
  parameter real DELAY_NS   = 5000.0,  // comparator and shifter
  parameter real RELEASE_NS = 0.0      // Vs recovery once CUT clears
) (
  input  real        temp_c,
  input  logic       cut,
  input  logic [1:0] glitch,
  output logic [1:0] m
);

  real  sensed;
  logic cut_seen = 1'b0;
  logic low_on   = 1'b0;
  logic high_on  = 1'b0;

  // CUT AT VS
  always @(cut)
    if (cut) cut_seen = 1'b1;
    else     cut_seen <= #(RELEASE_NS) 1'b0;

  // COMPARATORS
  always @(temp_c or cut_seen) begin
    sensed = temp_c + (cut_seen ? CUT_SHIFT : 0.0);
    if (sensed >= RISE_LOW)                   low_on  <= #(DELAY_NS) 1'b1;
    else if (sensed <= RISE_LOW - HYSTERESIS)  low_on  <= #(DELAY_NS) 1'b0;
    if (sensed >= RISE_HIGH)                  high_on <= #(DELAY_NS) 1'b1;
    else if (sensed <= RISE_HIGH - HYSTERESIS) high_on <= #(DELAY_NS) 1'b0;
  end

  assign m = {high_on, low_on} ^ glitch;

endmodule
