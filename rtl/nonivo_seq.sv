// ==============================================================================
// nonivo_seq.sv  power-up, band search, lock, trim and recovery
// ==============================================================================

module nonivo_seq (
  input  logic       clk,
  input  logic       rst_n,

  // settings
  input  logic [1:0] mode,
  input  logic [1:0] ratio_sel,
  input  logic       change,
  input  logic       band_override,
  input  logic [5:0] band_value,
  input  logic       delay_override,
  input  logic [7:0] delay_value,

  // synchronised inputs
  input  logic       ack,
  input  logic       late,
  input  logic       lost,
  input  logic       period_good,
  input  logic       beat,

  // count window
  input  logic       window_done,
  input  logic [8:0] window_count,
  input  logic       window_inside,
  input  logic       window_ready,
  output logic       window_start,

  // analog controls
  output logic       bias_en,
  output logic       ring_en,
  output logic       pump_en,
  output logic       pump_pre,
  output logic       inj_en,
  output logic       inj_narrow,
  output logic       refdiv_rst,
  output logic       mux_sel,
  output logic       mux_rst,
  output logic [5:0] band,
  output logic [7:0] dcode,
  output logic [1:0] ratio_active,

  // status
  output logic [3:0] state_code,
  output logic       locked,
  output logic       cal_failed,
  output logic       trim_failed,
  output logic       lor_event,
  output logic       lor_arm
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------

  localparam logic [1:0] MODE_BYPASS   = 2'd0;
  localparam logic [1:0] MODE_INJECTED = 2'd2;

  localparam int BIAS_CYCLES      = 200;    // 2 us
  localparam int REFDIV_CYCLES    = 4;
  localparam int BAND_SETTLE      = 16;
  localparam int TARGET           = 64;     // fb cycles in 64 ref2 cycles
  // An end band short of the target at the preset is still taken when the
  // window can pull it there. From its centre to its end the window moves the
  // ring 6 counts (band 0 at 750 MHz, ss_hot) to 11 counts (band 63 at 550 MHz,
  // ff_cold); the lock deadline fails a band that the loop cannot pull in.
  localparam int END_REACH        = 10;
  localparam int LOCK_DEADLINE    = 2000;   // 20 us
  localparam int INJECTION_SETTLE = 200;    // 2 us
  localparam int LOOP_SETTLE      = 100;    // 1 us of integer lock before the trim
  localparam int QUALIFY          = 16;
  localparam int RETRIM_PERIOD    = 2048;   // 20.48 us between in-service steps
  localparam int TRIM_START       = 128;
  localparam int TOP_CODE         = 255;
  localparam int TRIM_STEP        = 8;
  localparam int TRIM_WAIT        = 8;
  localparam int TRIM_SAMPLES     = 16;     // one a ref2 cycle
  localparam int RETRIM_GATE      = 3;      // reference cycles without injection
  localparam int RETRIM_SAMPLE    = 5;      // flop reading of the gap through the synchroniser
  localparam int NARROW_RETURN    = 8;      // injected cycles before the narrow window returns
  localparam int READING_GAP      = 2;      // retrims between two readings that move the code
  localparam int BEAT_TIMEOUT     = 15;     // reference cycles without an fbq edge

  typedef enum logic [3:0] {
    SELECT_REF = 4'd0,
    BYPASS     = 4'd1,
    BIAS       = 4'd2,
    SEARCH     = 4'd3,
    NEIGHBOUR  = 4'd4,
    LOCK       = 4'd5,
    TRIM       = 4'd6,
    SETTLE     = 4'd7,
    SWITCH     = 4'd8,
    RUN        = 4'd9,
    RETRIM     = 4'd10,
    LOST       = 4'd11,
    FAILED     = 4'd12
  } state_t;

  typedef enum logic [1:0] {TRIM_SETTLE, TRIM_FIRST, TRIM_COARSE, TRIM_FINE} trim_phase_t;

  state_t      state;
  trim_phase_t trim_phase;
  logic [1:0]  mode_active;
  logic [11:0] timer;
  logic        window_wait;
  logic [2:0]  search_bit;
  logic [5:0]  band_base;
  logic        second_neighbour;
  logic [8:0]  count_low;
  logic [1:0]  passes;
  logic [4:0]  qualify_count;
  logic        first_late;
  logic [7:0]  code_last;
  logic [7:0]  code_low;
  logic [7:0]  code_high;
  logic [1:0]  halvings;

  logic        trial_start;
  logic        trial_done;
  logic        trial_late;
  logic [5:0]  trial_cycles;
  logic [4:0]  trial_votes;
  logic        trial_busy;
  logic [3:0]  retrim_cycle;
  logic [1:0]  retrim_round;
  logic [2:0]  retrim_votes;
  logic        retrim_up;
  logic        retrim_down;
  logic        reading_valid;
  logic        reading_up;
  logic [1:0]  reading_age;
  logic        narrow_return;
  logic        beat_last;
  logic [3:0]  beat_quiet;
  logic        ring_alive;

  assign state_code = state;

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  function automatic logic count_in_lock(input logic [8:0] count);
    count_in_lock = (count >= 9'(TARGET - 1)) && (count <= 9'(TARGET + 1));
  endfunction

  function automatic logic [8:0] distance(input logic [8:0] count);
    distance = (count >= 9'(TARGET)) ? count - 9'(TARGET) : 9'(TARGET) - count;
  endfunction

  function automatic logic [7:0] middle(input logic [7:0] a, input logic [7:0] b);
    logic [8:0] sum;
    sum    = {1'b0, a} + {1'b0, b};
    middle = sum[8:1];
  endfunction

  function automatic logic [7:0] coarse_step(input logic [7:0] code, input logic down);
    if (down)
      coarse_step = (code >= 8'(TRIM_STEP)) ? code - 8'(TRIM_STEP) : 8'd0;
    else
      coarse_step = (code <= 8'(TOP_CODE - TRIM_STEP)) ? code + 8'(TRIM_STEP) : 8'(TOP_CODE);
  endfunction

  // ---------------------------------------------------------------------------
  // Majority reading of the retime flop
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trial_busy   <= 1'b0;
      trial_cycles <= '0;
      trial_votes  <= '0;
      trial_done   <= 1'b0;
      trial_late   <= 1'b0;
    end else begin
      trial_done <= 1'b0;
      if (trial_start) begin
        trial_busy   <= 1'b1;
        trial_cycles <= '0;
        trial_votes  <= '0;
      end else if (trial_busy) begin
        trial_cycles <= trial_cycles + 6'd1;
        if (trial_cycles >= 6'(TRIM_WAIT) && trial_cycles[0] && late)
          trial_votes <= trial_votes + 5'd1;
        if (trial_cycles == 6'(TRIM_WAIT + 2 * TRIM_SAMPLES - 1)) begin
          trial_busy <= 1'b0;
          trial_done <= 1'b1;
          trial_late <= (trial_votes + 5'(trial_cycles[0] && late)) > 5'(TRIM_SAMPLES / 2);
        end
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Feedback heartbeat
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      beat_last  <= 1'b0;
      beat_quiet <= 4'(BEAT_TIMEOUT);
    end else begin
      beat_last <= beat;
      if (beat != beat_last)
        beat_quiet <= '0;
      else if (beat_quiet != 4'(BEAT_TIMEOUT))
        beat_quiet <= beat_quiet + 4'd1;
    end
  end

  assign ring_alive = (beat_quiet != 4'(BEAT_TIMEOUT));

  // sign of a retrim, read after its last round
  assign retrim_up   = (retrim_votes >= 3'd3);
  assign retrim_down = (retrim_votes <= 3'd1);

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= SELECT_REF;
      trim_phase       <= TRIM_FIRST;
      mode_active      <= MODE_INJECTED;
      ratio_active     <= 2'd2;
      timer            <= '0;
      window_wait      <= 1'b0;
      window_start     <= 1'b0;
      search_bit       <= '0;
      band_base        <= '0;
      second_neighbour <= 1'b0;
      count_low        <= '0;
      passes           <= '0;
      qualify_count    <= '0;
      first_late       <= 1'b0;
      code_last        <= 8'(TRIM_START);
      code_low         <= '0;
      code_high        <= '0;
      halvings         <= '0;
      trial_start      <= 1'b0;
      retrim_cycle     <= '0;
      retrim_round     <= '0;
      retrim_votes     <= '0;
      reading_valid    <= 1'b0;
      reading_up       <= 1'b0;
      reading_age      <= '0;
      narrow_return    <= 1'b0;
      bias_en          <= 1'b0;
      ring_en          <= 1'b0;
      pump_en          <= 1'b0;
      pump_pre         <= 1'b1;
      inj_en           <= 1'b0;
      inj_narrow       <= 1'b0;
      refdiv_rst       <= 1'b1;
      mux_sel          <= 1'b0;
      mux_rst          <= 1'b1;
      band             <= '0;
      dcode            <= 8'(TRIM_START);
      locked           <= 1'b0;
      cal_failed       <= 1'b0;
      trim_failed      <= 1'b0;
      lor_event        <= 1'b0;
      lor_arm          <= 1'b0;
    end else begin
      window_start <= 1'b0;
      trial_start  <= 1'b0;
      lor_event    <= 1'b0;

      if (change) begin
        // back to the reference before anything else moves
        state         <= SELECT_REF;
        timer         <= '0;
        mux_sel       <= 1'b0;
        inj_en        <= 1'b0;
        inj_narrow    <= 1'b0;
        locked        <= 1'b0;
        lor_arm       <= 1'b0;
        narrow_return <= 1'b0;
        reading_valid <= 1'b0;

      end else if (lost && lor_arm && state != LOST) begin
        state         <= LOST;
        lor_event     <= 1'b1;
        inj_en        <= 1'b0;
        inj_narrow    <= 1'b0;
        pump_en       <= 1'b0;
        pump_pre      <= 1'b1;
        locked        <= 1'b0;
        qualify_count <= '0;
        narrow_return <= 1'b0;
        reading_valid <= 1'b0;

      end else begin
        case (state)

          // -------------------------------------------------------------------
          // Output on the reference, then apply mode, ratio and power
          // -------------------------------------------------------------------

          SELECT_REF: begin
            mux_sel <= 1'b0;
            if (!ack) begin
              mux_rst <= 1'b0;
              if (timer == 12'd0) begin
                mode_active  <= mode;
                ratio_active <= ratio_sel;
                pump_en      <= 1'b0;
                pump_pre     <= 1'b1;
                inj_en       <= 1'b0;
                inj_narrow   <= 1'b0;
                refdiv_rst   <= 1'b1;
                cal_failed   <= 1'b0;
                trim_failed  <= 1'b0;
                timer        <= 12'd1;
              end else if (mode_active == MODE_BYPASS) begin
                ring_en <= 1'b0;
                bias_en <= 1'b0;
                state   <= BYPASS;
              end else if (!bias_en) begin
                bias_en <= 1'b1;
                timer   <= '0;
                state   <= BIAS;
              end else if (timer == 12'(REFDIV_CYCLES)) begin
                timer       <= '0;
                window_wait <= 1'b0;
                refdiv_rst  <= 1'b0;
                ring_en     <= 1'b1;
                if (band_override) begin
                  band    <= band_value;
                  passes  <= '0;
                  pump_pre <= 1'b0;
                  pump_en  <= 1'b1;
                  state   <= LOCK;
                end else begin
                  band_base  <= '0;
                  search_bit <= 3'd5;
                  band       <= 6'b100000;
                  state      <= SEARCH;
                end
              end else begin
                timer <= timer + 12'd1;
              end
            end
          end

          BYPASS: ;

          BIAS: begin
            timer <= timer + 12'd1;
            if (timer == 12'(BIAS_CYCLES - 1)) begin
              timer <= 12'd1;
              state <= SELECT_REF;
            end
          end

          // -------------------------------------------------------------------
          // Binary search, vctrl preset, injection off
          // -------------------------------------------------------------------

          SEARCH: begin
            if (timer != 12'(BAND_SETTLE))
              timer <= timer + 12'd1;
            if (timer == 12'(BAND_SETTLE) && !window_wait && window_ready) begin
              window_start <= 1'b1;
              window_wait  <= 1'b1;
            end
            if (window_wait && window_done) begin
              window_wait <= 1'b0;
              timer       <= '0;
              if (search_bit == 3'd0) begin
                band_base        <= (window_count >= 9'(TARGET)) ? band : band_base;
                band             <= (window_count >= 9'(TARGET)) ? band : band_base;
                second_neighbour <= 1'b0;
                state            <= NEIGHBOUR;
              end else begin
                band_base  <= (window_count >= 9'(TARGET)) ? band : band_base;
                band       <= ((window_count >= 9'(TARGET)) ? band : band_base) | (6'd1 << (search_bit - 3'd1));
                search_bit <= search_bit - 3'd1;
              end
            end
          end

          // slowest band at or above the target, then the next slower one;
          // band 0 below the target or band 63 above it goes to lock alone
          NEIGHBOUR: begin
            if (timer != 12'(BAND_SETTLE))
              timer <= timer + 12'd1;
            if (timer == 12'(BAND_SETTLE) && !window_wait && window_ready) begin
              window_start <= 1'b1;
              window_wait  <= 1'b1;
            end
            if (window_wait && window_done) begin
              window_wait <= 1'b0;
              timer       <= '0;
              if (!second_neighbour) begin
                count_low <= window_count;
                if (window_count < 9'(TARGET - END_REACH) ||
                    (band_base != 6'd0 && window_count < 9'(TARGET - 1)) ||
                    (band_base == 6'd63 && window_count > 9'(TARGET + END_REACH))) begin
                  cal_failed <= 1'b1;
                  state      <= FAILED;
                end else if (band_base == 6'd63 || window_count < 9'(TARGET - 1)) begin
                  pump_pre <= 1'b0;
                  pump_en  <= 1'b1;
                  passes   <= '0;
                  state    <= LOCK;
                end else begin
                  band             <= band_base + 6'd1;
                  second_neighbour <= 1'b1;
                end
              end else begin
                band     <= (distance(window_count) < distance(count_low)) ? band : band_base;
                pump_pre <= 1'b0;
                pump_en  <= 1'b1;
                passes   <= '0;
                state    <= LOCK;
              end
            end
          end

          // -------------------------------------------------------------------
          // Two windows in lock, every reference edge inside win
          // -------------------------------------------------------------------

          LOCK: begin
            if (timer != 12'(LOCK_DEADLINE))
              timer <= timer + 12'd1;
            if (!window_wait && window_ready) begin
              window_start <= 1'b1;
              window_wait  <= 1'b1;
            end
            if (timer == 12'(LOCK_DEADLINE)) begin
              cal_failed <= 1'b1;
              state      <= FAILED;
            end else if (window_wait && window_done) begin
              window_wait <= 1'b0;
              if (!(count_in_lock(window_count) && window_inside)) begin
                passes <= '0;
              end else if (passes == 2'd0) begin
                passes <= 2'd1;
              end else begin
                lor_arm <= 1'b1;
                timer   <= '0;
                if (mode_active != MODE_INJECTED) begin
                  state <= SETTLE;
                end else if (delay_override) begin
                  // no trim puts an override code on the crossing, so the
                  // pulse keeps the wide window
                  dcode  <= delay_value;
                  inj_en <= 1'b1;
                  state  <= SETTLE;
                end else begin
                  dcode         <= 8'(TRIM_START);
                  reading_valid <= 1'b0;
                  trim_phase    <= TRIM_SETTLE;
                  state         <= TRIM;
                end
              end
            end
          end

          // -------------------------------------------------------------------
          // Delay trim, pump held
          // -------------------------------------------------------------------

          TRIM: begin
            if (trim_phase == TRIM_SETTLE) begin
              timer <= timer + 12'd1;
              if (timer == 12'(LOOP_SETTLE - 1)) begin
                pump_en     <= 1'b0;
                inj_en      <= 1'b1;
                trim_phase  <= TRIM_FIRST;
                trial_start <= 1'b1;
              end
            end else if (trial_done) begin
              case (trim_phase)
                TRIM_FIRST: begin
                  first_late  <= trial_late;
                  code_last   <= dcode;
                  dcode       <= coarse_step(dcode, trial_late);
                  trim_phase  <= TRIM_COARSE;
                  trial_start <= 1'b1;
                end

                TRIM_COARSE: begin
                  if (trial_late != first_late) begin
                    code_low    <= code_last;
                    code_high   <= dcode;
                    dcode       <= middle(code_last, dcode);
                    halvings    <= '0;
                    trim_phase  <= TRIM_FINE;
                    trial_start <= 1'b1;
                  end else if (dcode == 8'd0 || dcode == 8'(TOP_CODE)) begin
                    // no crossing in range, so the part stays in integer mode
                    trim_failed <= 1'b1;
                    inj_en      <= 1'b0;
                    pump_en     <= 1'b1;
                    dcode       <= 8'(TRIM_START);
                    timer       <= '0;
                    state       <= SETTLE;
                  end else begin
                    code_last   <= dcode;
                    dcode       <= coarse_step(dcode, first_late);
                    trial_start <= 1'b1;
                  end
                end

                default: begin
                  halvings <= halvings + 2'd1;
                  // The ring is now held by the pulse at its crossing, so the
                  // pulse cell may gate with the narrow window from here on.
                  if (halvings == 2'd2) begin
                    dcode      <= (trial_late != first_late) ? dcode : code_high;
                    inj_narrow <= 1'b1;
                    pump_en    <= 1'b1;
                    timer      <= '0;
                    state      <= SETTLE;
                  end else if (trial_late == first_late) begin
                    code_low    <= dcode;
                    dcode       <= middle(dcode, code_high);
                    trial_start <= 1'b1;
                  end else begin
                    code_high   <= dcode;
                    dcode       <= middle(code_low, dcode);
                    trial_start <= 1'b1;
                  end
                end
              endcase
            end
          end

          // -------------------------------------------------------------------
          // Pump released, then the output to the PLL
          // -------------------------------------------------------------------

          SETTLE: begin
            timer <= timer + 12'd1;
            if (timer == 12'(INJECTION_SETTLE - 1)) begin
              mux_sel <= 1'b1;
              state   <= SWITCH;
            end
          end

          SWITCH: begin
            if (ack) begin
              locked <= 1'b1;
              timer  <= '0;
              state  <= RUN;
            end
          end

          RUN: begin
            if (mode_active == MODE_INJECTED && !trim_failed && !delay_override) begin
              timer <= timer + 12'd1;
              if (narrow_return && timer == 12'(NARROW_RETURN - 1)) begin
                inj_narrow    <= 1'b1;
                narrow_return <= 1'b0;
              end
              if (timer == 12'(RETRIM_PERIOD - 1)) begin
                pump_en      <= 1'b0;
                inj_narrow   <= 1'b0;
                retrim_cycle <= '0;
                retrim_round <= '0;
                retrim_votes <= '0;
                state        <= RETRIM;
              end
            end
          end

          // A held pump alone leaves the loop's detuning in place and fb on
          // ref2, so the reading carries no sign. Injection is gated for three
          // cycles in each of four rounds instead, and the ring's drift in that
          // gap shows which way the pulse sits. A ring that drifts early was
          // held back by a late pulse. The gap is short so that the crossing
          // cannot slip by a quarter period.
          //
          // The wide window replaces the narrow one for the whole retrim. A
          // ring held 4 MHz off drifts 0.12 of a cycle in one gap, which the
          // narrow window would refuse, so the narrow window returns
          // NARROW_RETURN cycles into RUN, 20 injected cycles after the last gap.
          //
          // The held detuning follows a code step over the injected time
          // constant (22 to 28 us), longer than the retrim period. The code
          // therefore moves only after three retrims in a row read the same
          // sign, the first and last READING_GAP retrims (42 us) apart, and a
          // step starts the count again.
          RETRIM: begin
            retrim_cycle <= retrim_cycle + 4'd1;
            inj_en       <= (retrim_cycle >= 4'(RETRIM_GATE)) || (retrim_cycle == 4'd15);
            if (retrim_cycle == 4'(RETRIM_SAMPLE) && late)
              retrim_votes <= retrim_votes + 3'd1;
            if (retrim_cycle == 4'd15) begin
              retrim_round <= retrim_round + 2'd1;
              if (retrim_round == 2'd3) begin
                if (!(retrim_up || retrim_down)) begin
                  reading_valid <= 1'b0;
                end else if (!reading_valid || reading_up != retrim_up) begin
                  reading_valid <= 1'b1;
                  reading_up    <= retrim_up;
                  reading_age   <= '0;
                end else if (reading_age != 2'(READING_GAP - 1)) begin
                  reading_age <= reading_age + 2'd1;
                end else begin
                  reading_valid <= 1'b0;
                  if (retrim_down && dcode != 8'd0)
                    dcode <= dcode - 8'd1;
                  else if (retrim_up && dcode != 8'(TOP_CODE))
                    dcode <= dcode + 8'd1;
                end
                inj_en        <= 1'b1;
                pump_en       <= 1'b1;
                narrow_return <= 1'b1;
                timer         <= '0;
                state         <= RUN;
              end
            end
          end

          // -------------------------------------------------------------------
          // Loss of reference: parked until 16 clean cycles
          // -------------------------------------------------------------------

          // A parked ring sits within half a band step of the target, so it
          // times the returning reference well enough to refuse 70 MHz. With
          // no ring at all the reference alone is counted. An end band taken
          // through END_REACH can park up to 16% off, and then two reference
          // edges an fb period are not seen in every period.
          LOST: begin
            if (ring_alive && !period_good) begin
              qualify_count <= '0;
            end else if (qualify_count == 5'(QUALIFY - 1)) begin
              lor_arm <= 1'b0;
              mux_sel <= 1'b0;
              timer   <= '0;
              state   <= SELECT_REF;
            end else begin
              qualify_count <= qualify_count + 5'd1;
            end
          end

          FAILED: ;

          default: state <= SELECT_REF;
        endcase
      end
    end
  end

endmodule
