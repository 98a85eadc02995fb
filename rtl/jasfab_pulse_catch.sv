module jasfab_pulse_catch (
  input  logic clk,
  input  logic rst_n,
  input  logic pulse,
  output logic seen
);

  logic toggle;
  logic toggle_sync;
  logic toggle_last;

  // the detector's gated pulses are far shorter than a reference cycle, so
  // each one toggles a flop clocked by the pulse itself and the level is synchronised
  always_ff @(posedge pulse or negedge rst_n) begin
    if (!rst_n) toggle <= 1'b0;
    else        toggle <= ~toggle;
  end

  jasfab_sync u_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (toggle),
    .q     (toggle_sync)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) toggle_last <= 1'b0;
    else        toggle_last <= toggle_sync;
  end

  assign seen = toggle_sync ^ toggle_last;

endmodule
