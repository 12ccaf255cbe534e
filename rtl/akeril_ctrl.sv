// Akeril control logic

`timescale 1ns / 1ns

module akeril_ctrl #(
  parameter int WAIT_BRIGHT = 40,
  parameter int WAIT_DIM = 600,
  parameter int SETTLE_BRIGHT = 20,
  parameter int SETTLE_DIM = 600,
  parameter int WATCH_LENGTH = 20,
  parameter int LEAD = 2,
  parameter int PHASE = 3,
  parameter int GAP = 1
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal,
  input  logic        stim,
  input  logic        range,
  input  logic [4:0]  code,
  input  logic [3:0]  trim_in,
  input  logic        trim_load,
  input  logic [50:1] edge_in,
  output logic [3:0]  trim,
  output logic [3:0]  trim_out,
  output logic        busy,
  output logic        cal_done,
  output logic        cal_fail,
  output logic        en,
  output logic        sign,
  output logic        unsign,
  output logic        short_out,
  output logic [4:0]  dac_code
);

  function automatic int longer(int first, int second);
    return first > second ? first : second;
  endfunction

  localparam int PAIR_LENGTH = LEAD + 2 * PHASE + GAP;
  localparam int LONGEST = longer(longer(longer(WAIT_BRIGHT, WAIT_DIM),
                                         longer(SETTLE_BRIGHT, SETTLE_DIM)),
                                  longer(WATCH_LENGTH, PAIR_LENGTH));
  localparam int COUNT_BITS = $clog2(LONGEST + 1);
  localparam int SYNC_DEPTH = 2;
  localparam logic [3:0] TOP_CODE = 4'd15;

  typedef enum logic [2:0] {
    IDLE, WAIT, SETTLE, WATCH, PULSE
  } state_t;

  state_t                state;
  logic [COUNT_BITS-1:0] count;
  logic [3:0]            search_code;
  logic                  search_range;
  logic [3:0]            bright_trim;
  logic [3:0]            dim_trim;

  // Release reset synchronously
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Synchronise the asynchronous inputs
  logic [SYNC_DEPTH-1:0] cal_sync, stim_sync, range_sync, load_sync, fire_sync;
  logic                  cal_last, stim_last;
  logic                  flush;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cal_sync   <= '0;
      stim_sync  <= '0;
      range_sync <= '0;
      load_sync  <= '0;
      cal_last   <= 1'b0;
      stim_last  <= 1'b0;
    end else begin
      cal_sync   <= {cal_sync[0], cal};
      stim_sync  <= {stim_sync[0], stim};
      range_sync <= {range_sync[0], range};
      load_sync  <= {load_sync[0], trim_load};
      cal_last   <= cal_sync[SYNC_DEPTH-1];
      stim_last  <= stim_sync[SYNC_DEPTH-1];
    end

  // Flush the fire synchroniser while EDGE is ignored. It is released for
  // its last two settle cycles, so a watch judges exactly WATCH_LENGTH samples.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      fire_sync <= '0;
    else if (flush)
      fire_sync <= '0;
    else
      fire_sync <= {fire_sync[0], |edge_in};

  assign flush = state == WAIT || (state == SETTLE && count >= SYNC_DEPTH);

  // Decode the synchronised inputs
  logic       cal_rise, stim_rise, range_now, load_now, fire;
  logic [3:0] present_trim;
  logic       searching;

  assign cal_rise     = cal_sync[SYNC_DEPTH-1] && !cal_last;
  assign stim_rise    = stim_sync[SYNC_DEPTH-1] && !stim_last;
  assign range_now    = range_sync[SYNC_DEPTH-1];
  assign load_now     = load_sync[SYNC_DEPTH-1];
  assign fire         = fire_sync[SYNC_DEPTH-1];
  assign present_trim = range_now ? bright_trim : dim_trim;
  assign searching    = state == WAIT || state == SETTLE || state == WATCH;

  // Show the search code to the pixels while a search runs
  assign trim     = searching ? search_code : present_trim;
  assign trim_out = present_trim;

  // Pick the settle length of the latched range
  //
  // A pixel that fired at the last code releases more slowly the nearer
  // its threshold lies below the new one. The dim settle of 30 ms lets one
  // 0.2 code below release before the watch (0.26 at the fast, hot corner),
  // so the stored code seldom hangs on the race (make pixel_release).
  logic [COUNT_BITS-1:0] settle_last;

  assign settle_last = search_range ? COUNT_BITS'(SETTLE_BRIGHT - 1) : COUNT_BITS'(SETTLE_DIM - 1);

  // Step the pulse pair
  logic [COUNT_BITS-1:0] next_step;

  assign next_step = count + 1'b1;

  // Run the trim search and the sequencer
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state        <= IDLE;
      count        <= '0;
      search_code  <= '0;
      search_range <= 1'b0;
      bright_trim  <= TOP_CODE;
      dim_trim     <= TOP_CODE;
      busy         <= 1'b0;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
      en           <= 1'b0;
      sign         <= 1'b0;
      unsign       <= 1'b0;
      short_out    <= 1'b1;
      dac_code     <= '0;
    end else begin
      case (state)
        IDLE: begin
          if (load_now) begin
            if (range_now)
              bright_trim <= trim_in;
            else
              dim_trim <= trim_in;
          end

          // The first code must not be judged before lit pixels have
          // settled after a light or range change, hence the initial wait.
          // With the settle it holds a dim row 60 ms at code 0.
          if (cal_rise) begin
            state        <= WAIT;
            count        <= range_now ? COUNT_BITS'(WAIT_BRIGHT - 1) : COUNT_BITS'(WAIT_DIM - 1);
            search_code  <= '0;
            search_range <= range_now;
            busy         <= 1'b1;
            cal_done     <= 1'b0;
            cal_fail     <= 1'b0;
          end else if (stim_rise) begin
            state     <= PULSE;
            count     <= '0;
            dac_code  <= code;
            busy      <= 1'b1;
            en        <= 1'b1;
            short_out <= 1'b0;
          end
        end

        WAIT, SETTLE, WATCH: begin
          if (range_now != search_range) begin
            state    <= IDLE;
            busy     <= 1'b0;
            cal_fail <= 1'b1;
          end else if (state == WAIT) begin
            if (count == 0) begin
              state <= SETTLE;
              count <= settle_last;
            end else
              count <= count - 1'b1;
          end else if (state == SETTLE) begin
            if (count == 0) begin
              state <= WATCH;
              count <= COUNT_BITS'(WATCH_LENGTH - 1);
            end else
              count <= count - 1'b1;
          end else if (fire && search_code != TOP_CODE) begin
            search_code <= search_code + 1'b1;
            state       <= SETTLE;
            count       <= settle_last;
          end else if (fire || count == 0) begin
            // Store one step above the first quiet code, saturating at 15
            state <= IDLE;
            busy  <= 1'b0;
            if (fire || search_code == TOP_CODE)
              cal_fail <= 1'b1;
            else
              cal_done <= 1'b1;
            if (search_range)
              bright_trim <= search_code == TOP_CODE ? TOP_CODE : search_code + 1'b1;
            else
              dim_trim <= search_code == TOP_CODE ? TOP_CODE : search_code + 1'b1;
          end else
            count <= count - 1'b1;
        end

        PULSE: begin
          count  <= next_step;
          sign   <= next_step >= LEAD && next_step < LEAD + PHASE;
          unsign <= next_step >= LEAD + PHASE + GAP && next_step < PAIR_LENGTH;
          if (count == COUNT_BITS'(PAIR_LENGTH - 1)) begin
            state     <= IDLE;
            busy      <= 1'b0;
            en        <= 1'b0;
            sign      <= 1'b0;
            unsign    <= 1'b0;
            short_out <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
