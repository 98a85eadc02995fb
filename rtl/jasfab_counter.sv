module jasfab_counter #(
  parameter int WIDTH         = 12,
  parameter int CLOSE_TIMEOUT = 15,
  parameter int SEGMENT       = 3
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             cnt_clk,
  input  logic             cnt_rst_n,
  input  logic             start,
  input  logic             long_window,
  input  logic             abort,
  output logic             done,
  output logic [WIDTH-1:0] count
);

  localparam int SEGMENTS = WIDTH / SEGMENT;

  typedef enum logic [1:0] {IDLE, OPEN, CLOSE} state_t;

  state_t           state;
  logic [5:0]       cycles_left;
  logic [3:0]       close_cycles;
  logic             window;
  logic             ack_sync;
  logic             ack_seen;
  logic             enable_meta;
  logic             enable_sync;
  logic             counting;
  logic [WIDTH-1:0] edges;
  logic [SEGMENTS-1:1] carry;
  logic [SEGMENTS-1:0] step;
  logic [SEGMENTS-1:0] full;

  // window on ref_clk
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      cycles_left  <= '0;
      close_cycles <= '0;
      window       <= 1'b0;
      ack_seen     <= 1'b0;
      done         <= 1'b0;
      count        <= '0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        state  <= IDLE;
        window <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            if (start) begin
              state       <= OPEN;
              window      <= 1'b1;
              ack_seen    <= 1'b0;
              cycles_left <= long_window ? 6'd63 : 6'd31;
            end
          end
          OPEN: begin
            if (ack_sync) ack_seen <= 1'b1;
            if (cycles_left == 0) begin
              state        <= CLOSE;
              window       <= 1'b0;
              close_cycles <= '0;
            end else begin
              cycles_left <= cycles_left - 1'b1;
            end
          end
          CLOSE: begin
            // a count is taken only once the counter's own copy of the enable
            // is seen low again; a ring that never answered reads zero
            close_cycles <= close_cycles + 1'b1;
            if (!ack_sync || close_cycles == CLOSE_TIMEOUT[3:0]) begin
              state <= IDLE;
              done  <= 1'b1;
              count <= (ack_seen && !ack_sync) ? edges : '0;
            end
          end
          default: state <= IDLE;
        endcase
      end
    end
  end

  jasfab_sync u_ack_sync (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .d     (counting),
    .q     (ack_sync)
  );

  // edge counter on cnt_clk
  // the window is counted from a third flop, so the clear and the count enable never see
  // the synchroniser's first stage. The count is kept in segments whose carries are
  // registered, so no carry crosses more than one segment in a cnt_clk cycle, which the
  // flow's slow corner needs at the top rate. A segment takes its carry one edge late, and
  // the count is whole SEGMENTS - 1 edges after counting falls, long before it is read.
  assign step = {carry, counting};

  always_comb begin
    for (int s = 0; s < SEGMENTS; s++) full[s] = &edges[s*SEGMENT +: SEGMENT];
  end

  always_ff @(posedge cnt_clk or negedge cnt_rst_n) begin
    if (!cnt_rst_n) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
      counting    <= 1'b0;
      edges       <= '0;
      carry       <= '0;
    end else begin
      enable_meta <= window;
      enable_sync <= enable_meta;
      counting    <= enable_sync;
      if (enable_sync && !counting) begin
        edges <= '0;
        carry <= '0;
      end else begin
        for (int s = 0; s < SEGMENTS; s++) begin
          if (step[s]) edges[s*SEGMENT +: SEGMENT] <= edges[s*SEGMENT +: SEGMENT] + 1'b1;
        end
        carry <= step[SEGMENTS-2:0] & full[SEGMENTS-2:0];
      end
    end
  end

endmodule
