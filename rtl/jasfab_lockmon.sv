module jasfab_lockmon #(
  parameter int LOCK_CYCLES = 64
) (
  input  logic clk,
  input  logic rst_n,
  input  logic active,
  input  logic inwin,
  input  logic helper_pulse,
  output logic lock,
  output logic loss
);

  logic [6:0] inwin_run;
  logic [6:0] outside_history;
  logic [6:0] pulse_history;
  logic [7:0] outside_next;
  logic [7:0] pulse_next;

  function automatic logic four_of_eight(input logic [7:0] history);
    int ones;
    ones = 0;
    for (int i = 0; i < 8; i++) ones += history[i];
    four_of_eight = ones >= 4;
  endfunction

  assign outside_next = {outside_history, ~inwin};
  assign pulse_next   = {pulse_history, helper_pulse};

  // inwin is low while the detector settles after the hand-over, so the
  // inwin rule is armed only once lock has been reported
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      inwin_run       <= '0;
      outside_history <= '0;
      pulse_history   <= '0;
      lock            <= 1'b0;
      loss            <= 1'b0;
    end else if (!active) begin
      inwin_run       <= '0;
      outside_history <= '0;
      pulse_history   <= '0;
      lock            <= 1'b0;
      loss            <= 1'b0;
    end else begin
      outside_history <= outside_next[6:0];
      pulse_history   <= pulse_next[6:0];
      loss            <= 1'b0;
      if (four_of_eight(pulse_next) || (lock && four_of_eight(outside_next))) begin
        loss            <= 1'b1;
        lock            <= 1'b0;
        inwin_run       <= '0;
        outside_history <= '0;
        pulse_history   <= '0;
      end else if (!inwin) begin
        inwin_run <= '0;
      end else if (inwin_run == 7'(LOCK_CYCLES - 1)) begin
        lock <= 1'b1;
      end else begin
        inwin_run <= inwin_run + 1'b1;
      end
    end
  end

endmodule
