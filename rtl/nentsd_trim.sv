// Trim register and successive-approximation trim engine between the nentsd trim pins and otp_cmp.
`timescale 1ns / 1ps

module nentsd_trim #(
  parameter int QUAL  = 32,  // TCLK cycles of OK before a search: 32 us at 1 MHz, at least 30 us
  parameter int STEP  = 8    // TCLK cycles a bit: TCLR in the first, the decision read at the end
) (
  input  logic       rst_n,  // power-up detector: VDD up and the core running (asynchronous)
  input  logic       ok,     // IREF present and the core settled (asynchronous)
  input  logic       otp,    // OTP pin: the trim latch, so the comparator's decision, in trim mode (asynchronous)
  input  logic [4:0] trim,   // code from the SoC's store
  input  logic       tload,  // strobe: TRIM is taken at its falling edge
  input  logic       tmode,  // trim mode: the engine owns the DAC
  input  logic       tclk,   // engine clock, 1 MHz in trim mode, held low otherwise
  output logic [4:0] td,     // DAC code to otp_cmp
  output logic       tm,     // trim mode to otp_cmp
  output logic       tclr,   // trim latch clear to otp_cmp
  output logic       tl,     // load hold-off: otp_cmp's set waits a few us after it falls
  output logic [4:0] tcode,  // code the engine found
  output logic       tdone   // the search ended with OK high throughout
);

  localparam logic [4:0] MID = 5'b10000;  // the untrimmed part

  // TRIM REGISTER
  // Loaded only at the end of a strobe, so its bits change while the hold-off is already on.
  logic [4:0] code_reg;
  always_ff @(negedge tload or negedge rst_n)
    if (!rst_n) code_reg <= MID;
    else        code_reg <= trim;

  // SYNCHRONISERS
  // Two flops each; the engine is held in reset outside trim mode, so every search starts afresh.
  logic eng_rst_n;
  assign eng_rst_n = rst_n & tmode;
  logic ok_m, ok_s, otp_m, otp_s;
  always_ff @(posedge tclk or negedge eng_rst_n)
    if (!eng_rst_n) {ok_m, ok_s, otp_m, otp_s} <= 4'b0000;
    else            {ok_m, ok_s, otp_m, otp_s} <= {ok, ok_m, otp, otp_m};

  // ENGINE
  // QUALIFY counts cycles of OK; SEARCH clears one bit a step from 11111 and keeps it clear if the
  // part still trips (a larger code lowers the threshold), which leaves the highest threshold
  // below VP. OK falling anywhere in the search starts it again, so TDONE means a clean search.
  typedef enum logic [1:0] {QUALIFY, SEARCH, DONE} state_t;
  state_t     state;
  logic [5:0] count;   // QUALIFY: cycles of OK; SEARCH: cycle of the step
  logic [2:0] bitn;    // bit under trial, 4 down to 0
  logic [4:0] code;    // bits kept so far, the rest still 1
  logic [4:0] trial, kept;
  logic       last;
  assign trial = code & ~(5'b00001 << bitn);
  assign kept  = otp_s ? trial : code;             // the code once this step's decision is in
  assign last  = state == SEARCH && count == 6'(STEP - 1) && bitn == 3'd0;

  logic [4:0] eng_td;
  logic       eng_tclr;
  always_ff @(posedge tclk or negedge eng_rst_n)
    if (!eng_rst_n) begin
      state    <= QUALIFY;
      count    <= '0;
      bitn     <= 3'd4;
      code     <= 5'b11111;
      eng_td   <= MID;
      eng_tclr <= 1'b1;
    end else if (!ok_s) begin
      state    <= QUALIFY;
      count    <= '0;
      bitn     <= 3'd4;
      code     <= 5'b11111;
      eng_tclr <= 1'b1;
    end else begin
      case (state)
        QUALIFY: begin  // the register's code stays on the DAC, the trim latch held clear
          eng_tclr <= 1'b1;
          if (count == 6'(QUAL - 1)) begin
            state    <= SEARCH;
            count    <= '0;
            eng_td   <= trial;
          end else begin
            count <= count + 6'd1;
          end
        end
        SEARCH: begin
          eng_tclr <= 1'b0;
          if (count == 6'(STEP - 1)) begin
            count <= '0;
            code  <= kept;
            if (bitn == 3'd0) begin
              state    <= DONE;
              eng_td   <= kept;
            end else begin
              bitn     <= bitn - 3'd1;
              eng_td   <= kept & ~(5'b00001 << (bitn - 3'd1));
              eng_tclr <= 1'b1;
            end
          end else begin
            count <= count + 6'd1;
          end
        end
        default: begin  // DONE: the found code stays on the DAC, the trim latch free
          eng_tclr <= 1'b0;
        end
      endcase
    end

  // RESULT
  // Held after trim mode for the tester to read; cleared when a search begins.
  always_ff @(posedge tclk or negedge rst_n)
    if (!rst_n) begin
      tcode <= '0;
      tdone <= 1'b0;
    end else if (tmode && state == QUALIFY) begin
      tcode <= '0;
      tdone <= 1'b0;
    end else if (last && ok_s) begin
      tcode <= kept;
      tdone <= 1'b1;
    end

  // OUTPUTS TO otp_cmp
  assign tm   = tmode & rst_n;
  assign td   = (tm && state != QUALIFY) ? eng_td : code_reg;
  assign tclr = tm ? eng_tclr : 1'b0;
  assign tl   = tload & rst_n;

endmodule
