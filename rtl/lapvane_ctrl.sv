// =============================================================================
// lapvane_ctrl.sv    Sequencer, band search, lock detect and registers
// =============================================================================

module lapvane_ctrl #(
  parameter int BIAS_CYCLES    = 256,
  parameter int START_CYCLES   = 32,
  parameter int START_EDGES    = 16,
  parameter int START_TRIES    = 32,
  parameter int SETTLE_CYCLES  = 32,
  parameter int COUNT_CYCLES   = 256,
  parameter int ACQUIRE_CYCLES = 1000,
  parameter int LOCK_CYCLES    = 64,
  parameter int MISS_CYCLES    = 4,
  parameter int CAL_LIMIT      = 3
) (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,

  input  logic [1:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  input  logic        bus_write,
  output logic [15:0] bus_rdata,

  output logic [3:0]  band,
  output logic        hold,
  output logic        cp_en,
  output logic        bias_en,
  input  logic        phase_ok,
  output logic [2:0]  flags
);

  localparam int COUNT_BITS = 12;

  localparam logic [1:0] ADDR_CTRL   = 2'd0;
  localparam logic [1:0] ADDR_WINDOW = 2'd1;
  localparam logic [1:0] ADDR_STATUS = 2'd2;
  localparam logic [1:0] ADDR_FLAGS  = 2'd3;

  localparam logic [11:0] WINDOW_DEFAULT = 12'd256;
  localparam logic [3:0]  MISS_DEFAULT   = 4'd2;

  typedef enum logic [2:0] {
    IDLE, BIAS, SETTLE, COUNT, DECIDE, ACQUIRE, LOCKED, FAILED
  } state_t;

  // ---------------------------------------------------------------------------
  // Reset synchronisers
  // ---------------------------------------------------------------------------

  logic [1:0] ref_reset_sync, div_reset_sync;
  logic       ref_rst_n, div_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset_sync <= 2'b00;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) div_reset_sync <= 2'b00;
    else        div_reset_sync <= {div_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];
  assign div_rst_n = div_reset_sync[1];

  // ---------------------------------------------------------------------------
  // div_clk edge count, Gray coded
  // ---------------------------------------------------------------------------

  logic [COUNT_BITS-1:0] div_binary, div_gray, div_binary_next;

  assign div_binary_next = div_binary + 1'b1;

  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      div_binary <= '0;
      div_gray   <= '0;
    end else begin
      div_binary <= div_binary_next;
      div_gray   <= div_binary_next ^ (div_binary_next >> 1);
    end

  // ---------------------------------------------------------------------------
  // Crossings into ref_clk
  // ---------------------------------------------------------------------------

  logic [COUNT_BITS-1:0] gray_meta, gray_sync, count_now;
  logic [1:0]            phase_ok_sync;
  logic                  phase_good;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gray_meta     <= '0;
      gray_sync     <= '0;
      phase_ok_sync <= 2'b00;
    end else begin
      gray_meta     <= div_gray;
      gray_sync     <= gray_meta;
      phase_ok_sync <= {phase_ok_sync[0], phase_ok};
    end

  always_comb begin
    count_now[COUNT_BITS-1] = gray_sync[COUNT_BITS-1];
    for (int i = COUNT_BITS - 2; i >= 0; i--)
      count_now[i] = count_now[i+1] ^ gray_sync[i];
  end

  assign phase_good = phase_ok_sync[1];

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  logic        ctrl_enable, ctrl_manual;
  logic [3:0]  ctrl_band;
  logic        restart;
  logic [11:0] window_length;
  logic [3:0]  window_misses;
  state_t      state;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ctrl_enable   <= 1'b1;
      ctrl_manual   <= 1'b0;
      ctrl_band     <= 4'd0;
      restart       <= 1'b0;
      window_length <= WINDOW_DEFAULT;
      window_misses <= MISS_DEFAULT;
    end else begin
      restart <= 1'b0;
      if (bus_write && bus_addr == ADDR_CTRL) begin
        ctrl_enable <= bus_wdata[0];
        ctrl_manual <= bus_wdata[1];
        ctrl_band   <= bus_wdata[5:2];
        restart     <= bus_wdata[8];
      end
      if (bus_write && bus_addr == ADDR_WINDOW) begin
        window_length <= bus_wdata[11:0];
        window_misses <= bus_wdata[15:12];
      end
    end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) bus_rdata <= '0;
    else
      case (bus_addr)
        ADDR_CTRL:   bus_rdata <= {10'd0, ctrl_band, ctrl_manual, ctrl_enable};
        ADDR_WINDOW: bus_rdata <= {window_misses, window_length};
        ADDR_STATUS: bus_rdata <= {8'd0, band, 1'b0, state == FAILED,
                                   state == SETTLE || state == COUNT, state == LOCKED};
        ADDR_FLAGS:  bus_rdata <= {13'd0, flags};
        default:     bus_rdata <= '0;
      endcase

  // the monitor's sticky flags will drive this output
  assign flags = 3'b000;

  // ---------------------------------------------------------------------------
  // Band search
  // ---------------------------------------------------------------------------
  //
  // A higher code adds bank capacitance, so the search looks for the highest
  // code whose count still reaches the target. The last accepted and the last
  // rejected trial bracket the target, and the nearer of the two is kept.

  logic [9:0]            timer;
  logic [COUNT_BITS-1:0] window_start, window_count;
  logic [COUNT_BITS-1:0] trial_count [16];
  logic [3:0]            result, trial_bit;
  logic                  zero_step;
  logic [3:0]            accepted_code, rejected_code;
  logic                  accepted_valid, rejected_valid;
  logic [COUNT_BITS-1:0] accepted_miss, rejected_miss, final_miss;
  logic [3:0]            nearest_code;
  logic [6:0]            lock_count;
  logic [2:0]            miss_count;

  localparam logic [COUNT_BITS-1:0] TARGET = COUNT_BITS'(COUNT_CYCLES);

  function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] count);
    return count >= TARGET ? count - TARGET : TARGET - count;
  endfunction

  assign window_count  = count_now - window_start;
  assign accepted_miss = distance(trial_count[accepted_code]);
  assign rejected_miss = distance(trial_count[rejected_code]);

  always_comb begin
    if (accepted_valid && (!rejected_valid || accepted_miss <= rejected_miss))
      nearest_code = accepted_code;
    else
      nearest_code = rejected_code;
  end

  assign final_miss = distance(trial_count[nearest_code]);

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  // The search must not count before the tank runs, so the bias start ends
  // only once div_clk gave START_EDGES edges in the last START_CYCLES cycles.
  logic       bias_done, bias_retry, tank_running, start_search, lock_lost;
  logic [4:0] start_tries;

  assign tank_running = window_count >= COUNT_BITS'(START_EDGES);
  assign bias_retry   = state == BIAS && timer == 10'(BIAS_CYCLES - 1) && !tank_running;
  assign bias_done    = state == BIAS && timer == 10'(BIAS_CYCLES - 1) && tank_running;
  assign lock_lost    = state == LOCKED && !phase_good && miss_count == 3'(MISS_CYCLES - 1);
  assign start_search = bias_done || lock_lost
                     || (restart && state != IDLE && state != BIAS);

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state          <= IDLE;
      timer          <= '0;
      band           <= 4'b1000;
      hold           <= 1'b1;
      cp_en          <= 1'b0;
      bias_en        <= 1'b0;
      window_start   <= '0;
      result         <= '0;
      trial_bit      <= 4'b1000;
      zero_step      <= 1'b0;
      accepted_code  <= '0;
      rejected_code  <= '0;
      accepted_valid <= 1'b0;
      rejected_valid <= 1'b0;
      lock_count     <= '0;
      miss_count     <= '0;
      start_tries    <= '0;
      for (int i = 0; i < 16; i++) trial_count[i] <= '0;
    end else begin
      timer <= timer + 1'b1;

      if (!ctrl_enable) begin
        state   <= IDLE;
        bias_en <= 1'b0;
        hold    <= 1'b1;
        cp_en   <= 1'b0;

      // search from the top bit, or the manual code straight to acquisition
      end else if (start_search) begin
        timer          <= '0;
        lock_count     <= '0;
        miss_count     <= '0;
        result         <= '0;
        trial_bit      <= 4'b1000;
        zero_step      <= 1'b0;
        accepted_valid <= 1'b0;
        rejected_valid <= 1'b0;
        if (ctrl_manual) begin
          band  <= ctrl_band;
          hold  <= 1'b0;
          cp_en <= 1'b1;
          state <= ACQUIRE;
        end else begin
          band  <= 4'b1000;
          hold  <= 1'b1;
          cp_en <= 1'b0;
          state <= SETTLE;
        end

      end else begin
        case (state)

          IDLE: begin
            timer       <= '0;
            start_tries <= '0;
            bias_en     <= 1'b1;
            state       <= BIAS;
          end

          BIAS: begin
            if (timer == 10'(BIAS_CYCLES - START_CYCLES - 1)) window_start <= count_now;
            if (bias_retry) begin
              timer       <= 10'(BIAS_CYCLES - START_CYCLES - 1);
              start_tries <= start_tries + 1'b1;
              if (start_tries == 5'(START_TRIES - 1)) state <= FAILED;
            end
          end

          // vctrl tied to vmid while the new code settles
          SETTLE:
            if (timer == 10'(SETTLE_CYCLES - 1)) begin
              timer        <= '0;
              window_start <= count_now;
              state        <= COUNT;
            end

          COUNT:
            if (timer == 10'(COUNT_CYCLES - 1)) begin
              timer             <= '0;
              trial_count[band] <= window_count;
              if (window_count >= TARGET) begin
                accepted_code  <= band;
                accepted_valid <= 1'b1;
                if (!zero_step) result <= band;
              end else begin
                rejected_code  <= band;
                rejected_valid <= 1'b1;
              end

              // Code 0 is never a trial of the binary search, so it is
              // counted on its own when every trial was rejected.
              if (trial_bit != 4'b0001 && !zero_step) begin
                trial_bit <= trial_bit >> 1;
                band      <= (window_count >= TARGET ? band : result) | (trial_bit >> 1);
                state     <= SETTLE;
              end else if (!zero_step && !accepted_valid && window_count < TARGET) begin
                zero_step <= 1'b1;
                band      <= 4'd0;
                state     <= SETTLE;
              end else begin
                state <= DECIDE;
              end
            end

          DECIDE: begin
            timer <= '0;
            band  <= nearest_code;
            if (final_miss > COUNT_BITS'(CAL_LIMIT)) begin
              state <= FAILED;
            end else begin
              hold  <= 1'b0;
              cp_en <= 1'b1;
              state <= ACQUIRE;
            end
          end

          ACQUIRE: begin
            lock_count <= phase_good ? lock_count + 1'b1 : '0;
            if (phase_good && lock_count == 7'(LOCK_CYCLES - 1)) begin
              miss_count <= '0;
              state      <= LOCKED;
            end else if (timer == 10'(ACQUIRE_CYCLES - 1)) begin
              hold  <= 1'b1;
              cp_en <= 1'b0;
              state <= FAILED;
            end
          end

          LOCKED:
            miss_count <= phase_good ? '0 : miss_count + 1'b1;

          // parked at vmid until a restart
          FAILED: begin
            hold  <= 1'b1;
            cp_en <= 1'b0;
          end

          default: ;
        endcase
      end
    end

endmodule
