module jasfab_search #(
  parameter int WIDTH         = 12,
  parameter int SETTLE_CYCLES = 5,
  parameter int REACH_Q8      = 18
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic             abort,
  input  logic [4:0]       n,
  output logic             count_start,
  output logic             count_long,
  input  logic             count_done,
  input  logic [WIDTH-1:0] count,
  output logic [4:0]       band,
  output logic             done,
  output logic             fail
);

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, NEIGHBOUR_SETTLE, NEIGHBOUR_COUNT, CHOOSE, REACH} state_t;

  state_t           state;
  logic [2:0]       bit_index;
  logic [4:0]       kept;
  logic [2:0]       settle;
  logic             fast_known;
  logic [WIDTH-1:0] count_fast;
  logic [WIDTH-1:0] count_slow;
  logic [WIDTH-1:0] final_count;

  logic [WIDTH-1:0] target_short;
  logic [WIDTH-1:0] target_long;
  logic             at_or_above;
  logic [4:0]       kept_next;
  logic [WIDTH-1:0] distance_fast;
  logic [WIDTH-1:0] distance_slow;
  logic [WIDTH-1:0] distance_final;
  logic [WIDTH+7:0] reach_product;
  logic [WIDTH-1:0] reach;

  // targets: N * W / 4 for windows of 32 and 64 cycles
  assign target_short = WIDTH'(n) << 3;
  assign target_long  = WIDTH'(n) << 4;
  assign at_or_above  = count >= ((bit_index <= 3'd1) ? target_long : target_short);
  assign kept_next    = at_or_above ? band : kept;

  function automatic logic [WIDTH-1:0] distance(input logic [WIDTH-1:0] value,
                                                 input logic [WIDTH-1:0] target);
    distance = (value >= target) ? value - target : target - value;
  endfunction

  assign distance_fast = distance(count_fast, target_long);
  assign distance_slow = distance(count_slow, target_long);
  assign distance_final = distance(final_count, target_long);
  // the reach is rounded up, as in the model
  assign reach_product  = {8'd0, target_long} * (WIDTH + 8)'(REACH_Q8) + (WIDTH + 8)'(255);
  assign reach          = reach_product[WIDTH+7:8];

  // band is the band under test, and kept ends as the faster band of the final pair
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      bit_index   <= '0;
      kept        <= '0;
      settle      <= '0;
      fast_known <= 1'b0;
      count_fast <= '0;
      count_slow <= '0;
      final_count <= '0;
      band        <= 5'd16;
      count_start <= 1'b0;
      count_long  <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
    end else begin
      count_start <= 1'b0;
      done        <= 1'b0;
      if (abort) begin
        state <= IDLE;
      end else if (start) begin
        state     <= SETTLE;
        bit_index <= 3'd4;
        kept      <= '0;
        band      <= 5'd16;
        settle    <= '0;
        fail      <= 1'b0;
      end else begin
        case (state)
          IDLE: ;

          // successive approximation, msb first
          SETTLE: begin
            settle <= settle + 1'b1;
            if (settle == 3'(SETTLE_CYCLES - 1)) begin
              count_start <= 1'b1;
              count_long  <= (bit_index <= 3'd1);
              state       <= COUNT;
            end
          end
          COUNT: begin
            if (count_done) begin
              kept   <= kept_next;
              settle <= '0;
              if (bit_index != 0) begin
                bit_index <= bit_index - 1'b1;
                band      <= kept_next | (5'd1 << (bit_index - 1'b1));
                state     <= SETTLE;
              end else if (at_or_above) begin
                // last trial kept: its count is the faster band's
                count_fast <= count;
                fast_known <= 1'b1;
                if (band == 5'd31) begin
                  final_count <= count;
                  state       <= REACH;
                end else begin
                  band  <= band + 1'b1;
                  state <= NEIGHBOUR_SETTLE;
                end
              end else begin
                count_slow <= count;
                fast_known <= 1'b0;
                band       <= kept_next;
                state      <= NEIGHBOUR_SETTLE;
              end
            end
          end

          // neighbour across the target, one more long window
          NEIGHBOUR_SETTLE: begin
            settle <= settle + 1'b1;
            if (settle == 3'(SETTLE_CYCLES - 1)) begin
              count_start <= 1'b1;
              count_long  <= 1'b1;
              state       <= NEIGHBOUR_COUNT;
            end
          end
          NEIGHBOUR_COUNT: begin
            if (count_done) begin
              if (fast_known) count_slow <= count;
              else            count_fast <= count;
              state <= CHOOSE;
            end
          end

          // the nearer count wins, a tie keeps the slower band
          CHOOSE: begin
            if (distance_slow <= distance_fast) begin
              band        <= kept + 1'b1;
              final_count <= count_slow;
            end else begin
              band        <= kept;
              final_count <= count_fast;
            end
            state <= REACH;
          end

          REACH: begin
            if (distance_final > reach) begin
              band <= 5'd16;
              fail <= 1'b1;
            end
            state <= IDLE;
            done  <= 1'b1;
          end
          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
