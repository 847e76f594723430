// CTLE peaking adaptation on the word clock, run while the CDR runs.
// On an under-equalised channel a transition after a run of two equal bits
// crosses late and one after a single bit crosses early, as the CDR's edge
// sample tells. We sum these votes with opposite signs over a window of words
// after a short settling time and step the code by the sign. Once the code
// has turned twice it dithers, and we keep the rounded mean of the next eight
// window codes. A code pressed against an end for four windows stays there,
// and a loop that neither settles nor pins within 32 windows reports a fault.

module ctle_adapt (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        cdr,
  input  logic        hold,
  input  logic [2:0]  start_code,
  input  logic [31:0] data_word,
  input  logic [15:0] early,
  input  logic [15:0] late,
  output logic [2:0]  code,
  output logic        done,
  output logic        fault
);

  localparam logic [2:0] PEAK_RESET = 3'd4;
  localparam int PAIRS = 4;

  // Each window waits 16 words for the CDR to settle on the new code and
  // then counts 128 words.
  localparam logic [7:0] SETTLE_WORDS = 8'd16;
  localparam logic [7:0] LAST_WORD = 8'd144;
  localparam logic [4:0] LAST_WINDOW = 5'd31;
  localparam logic [1:0] PINNED_BEFORE = 2'd3;
  localparam logic [11:0] UNLOCKED_WORDS = 12'd4095;

  logic [7:0]         words;
  logic [4:0]         windows;
  logic               started;
  logic [11:0]        cdr_words;
  logic               waited;
  logic               go;
  logic               running;
  logic               counting;
  logic signed [3:0]  word_balance;
  logic               word_voted;
  logic               voted;
  logic               balanced;
  logic signed [10:0] balance;
  logic               window_end;
  logic               up;
  logic               down;
  logic               pressed;
  logic [1:0]         pinned;
  logic [1:0]         direction;  // 01 up, 10 down, 00 none yet
  logic [1:0]         turns;
  logic [2:0]         averaged;
  logic [5:0]         sum;
  logic [5:0]         sum_next;

  assign waited = cdr_words == UNLOCKED_WORDS;
  assign go = enable || waited;
  assign running = started && go && !done && !fault;

  // words since the CDR started
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      cdr_words <= '0;
    else if (!cdr)
      cdr_words <= '0;
    else if (!waited)
      cdr_words <= cdr_words + 12'd1;
  assign counting = running && words >= SETTLE_WORDS && words != LAST_WORD;

  // The CDR's early vote is an edge sample equal to the earlier bit, which is
  // a crossing that came late. We count it up after two equal bits and down
  // after a single bit. The CDR centres its edge over every slicer, while we
  // read only the edge slicer of pairs 1, 5, 9 and 13 (bits 2, 10, 18 and 26),
  // so that slicer's own skew shifts both kinds of transition alike and
  // cancels in the difference. A window gets about 250 votes.
  always_comb begin
    word_balance = '0;
    word_voted = 1'b0;
    for (int j = 0; j < PAIRS; j++)
      if (counting && (early[4 * j + 1] || late[4 * j + 1])) begin
        word_balance = word_balance + (early[4 * j + 1] == (data_word[8 * j + 1] == data_word[8 * j + 2]) ? 4'sd1 : -4'sd1);
        word_voted = 1'b1;
      end
  end

  // window decision
  assign window_end = running && words == LAST_WORD;
  assign up = balance > 0;
  assign down = balance < 0;
  // A window whose votes cancel exactly sits on the null, so it counts as a
  // turn. One with no votes at all tells nothing and counts towards the
  // time-out only.
  assign balanced = voted && !up && !down;
  assign pressed = (code == 3'd7 && up) || (code == 3'd0 && down);
  assign sum_next = sum + {3'd0, code};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code <= PEAK_RESET;
      started <= 1'b0;
      done <= 1'b0;
      fault <= 1'b0;
      words <= '0;
      balance <= '0;
      voted <= 1'b0;
      windows <= '0;
      pinned <= '0;
      direction <= '0;
      turns <= '0;
      averaged <= '0;
      sum <= '0;
    end else if (hold || !started && !go) begin
      code <= start_code;
    end else if (!done && !fault) begin
      started <= 1'b1;
      if (!running || window_end) begin
        words <= '0;
        balance <= '0;
        voted <= 1'b0;
      end else begin
        words <= words + 8'd1;
        balance <= balance + 11'(word_balance);
        voted <= voted | word_voted;
      end

      if (window_end) begin
        windows <= windows + 5'd1;
        pinned <= pressed ? pinned + 2'd1 : '0;

        if ((up && direction == 2'b10) || (down && direction == 2'b01) || balanced)
          if (turns != 2'd2)
            turns <= turns + 2'd1;
        if (up)
          direction <= 2'b01;
        else if (down)
          direction <= 2'b10;

        // Mean of the dither, rounded with a tie going up
        if (turns == 2'd2) begin
          sum <= sum_next;
          averaged <= averaged + 3'd1;
        end

        if (turns == 2'd2 && averaged == 3'd7) begin
          code <= 3'((sum_next + 6'd4) >> 3);
          done <= 1'b1;
        end else if (pressed && pinned == PINNED_BEFORE) begin
          done <= 1'b1;
        end else if (windows == LAST_WINDOW) begin
          fault <= 1'b1;
        end else if (up && code != 3'd7)
          code <= code + 3'd1;
        else if (down && code != 3'd0)
          code <= code - 3'd1;
      end
    end

endmodule
