module jasfab_regs #(
  parameter int WIDTH = 12
) (
  input  logic             clk,
  input  logic             rst_n,

  input  logic             psel,
  input  logic             penable,
  input  logic             pwrite,
  input  logic [2:0]       paddr,
  input  logic [15:0]      pwdata,
  output logic [15:0]      prdata,
  output logic             pready,
  output logic             pslverr,

  output logic             enable,
  output logic             start,
  output logic             auto_recal,
  output logic [4:0]       n,
  output logic [3:0]       trim_base,
  output logic [3:0]       trim_slope,
  output logic             cp_override,
  output logic [4:0]       band_setting,
  output logic             band_override,
  output logic [1:0]       dz_acquire,
  output logic [1:0]       dz_hold,

  input  logic             lock,
  input  logic             loss,
  input  logic             timeout,
  input  logic [4:0]       n_run,
  input  logic [1:0]       recals,
  input  logic [2:0]       state,
  input  logic             cal_done,
  input  logic             cal_error,
  input  logic [4:0]       band,
  input  logic [3:0]       cp_trim,
  input  logic [WIDTH-1:0] count
);

  localparam logic [2:0] ADDR_CTRL   = 3'h0;
  localparam logic [2:0] ADDR_TRIM   = 3'h1;
  localparam logic [2:0] ADDR_DZ     = 3'h2;
  localparam logic [2:0] ADDR_STATUS = 3'h3;
  localparam logic [2:0] ADDR_COUNT  = 3'h4;
  localparam logic [2:0] ADDR_RUN    = 3'h5;

  logic       write;
  logic       n_valid;
  logic       lol;
  logic       bad_n;
  logic       lost;

  assign write   = psel && penable && pwrite;
  assign n_valid = pwdata[12:8] >= 5'd10 && pwdata[12:8] <= 5'd20;
  assign pready  = 1'b1;
  assign lost    = loss || timeout;
  assign pslverr = psel && penable && (paddr > ADDR_RUN || (pwrite && paddr == ADDR_CTRL && !n_valid));

  // a CTRL write with N outside 10 to 20 keeps N and drops START, but EN and AUTO_RECAL
  // are still taken, so that any CTRL write can stop the loop
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      start         <= 1'b0;
      auto_recal    <= 1'b0;
      n             <= 5'd16;
      bad_n         <= 1'b0;
      trim_base     <= 4'd15;
      trim_slope    <= 4'h0;
      cp_override   <= 1'b0;
      band_setting  <= 5'd16;
      band_override <= 1'b0;
      dz_acquire    <= 2'b00;
      dz_hold       <= 2'b10;
      lol           <= 1'b0;
    end else begin
      start <= 1'b0;
      if (lost) lol <= 1'b1;
      if (write) begin
        case (paddr)
          ADDR_CTRL: begin
            enable     <= pwdata[0];
            auto_recal <= pwdata[2];
            if (n_valid) begin
              start <= pwdata[1];
              n     <= pwdata[12:8];
              bad_n <= 1'b0;
            end else begin
              bad_n <= 1'b1;
            end
          end
          ADDR_TRIM: begin
            trim_base     <= pwdata[3:0];
            trim_slope    <= pwdata[7:4];
            cp_override   <= pwdata[8];
            band_setting  <= pwdata[13:9];
            band_override <= pwdata[14];
          end
          ADDR_DZ: begin
            dz_acquire <= pwdata[1:0];
            dz_hold    <= pwdata[3:2];
          end
          ADDR_STATUS: begin
            if (pwdata[1] && !lost) lol <= 1'b0;
            if (pwdata[4])          bad_n <= 1'b0;
          end
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    case (paddr)
      ADDR_CTRL:   prdata = {3'd0, n, 5'd0, auto_recal, 1'b0, enable};
      ADDR_TRIM:   prdata = {1'b0, band_override, band_setting, cp_override, trim_slope, trim_base};
      ADDR_DZ:     prdata = {12'd0, dz_hold, dz_acquire};
      ADDR_STATUS: prdata = {2'd0, cp_trim, band, bad_n, cal_error, cal_done, lol, lock};
      ADDR_COUNT:  prdata = 16'(count);
      ADDR_RUN:    prdata = {5'd0, state, 1'b0, recals, n_run};
      default:     prdata = 16'd0;
    endcase
  end

endmodule
