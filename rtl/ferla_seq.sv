// FERLA frame sequencer

`timescale 1ns / 1ps

module ferla_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic expose_req,
  input  logic frame_req,
  output logic en, frz, shr, rst0, rst1, rstb, sel0, sel1, selb,
  output logic s0, s1, zs0, zs1, r, zr,
  output logic c00, c01, c10, c11, o00, o01, o10, o11, zo,
  output logic sa, zsa, ra, zra, adc,
  output logic busy
);

  localparam int PERIOD_NS = 20;

  // exposure start
  localparam int PIXEL_RESET = 1000 / PERIOD_NS;

  // frame, from the wake-up
  localparam int FRAME = 14000 / PERIOD_NS;
  localparam int ROW1_SAMPLE = 4540 / PERIOD_NS;
  localparam int ROW0_SAMPLE = 4800 / PERIOD_NS;
  localparam int FREEZE = 5000 / PERIOD_NS;
  localparam int MEAN_RESET = 5460 / PERIOD_NS;
  localparam int FIRST_READ = 6000 / PERIOD_NS;
  localparam int READ_PITCH = 2000 / PERIOD_NS;
  localparam int READS = 4;

  // signal sample, from its start
  localparam int SAMPLE_END = 180 / PERIOD_NS;
  localparam int SAMPLE_CLAMP_END = 140 / PERIOD_NS;
  localparam int SAMPLE_SELECT_END = 220 / PERIOD_NS;

  // freeze and mean sample, from the freeze
  localparam int FREEZE_END = 940 / PERIOD_NS;
  localparam int SHARE_START = 20 / PERIOD_NS;
  localparam int SHARE_END = 900 / PERIOD_NS;
  localparam int MEAN_START = 40 / PERIOD_NS;
  localparam int MEAN_SELECT_END = 860 / PERIOD_NS;
  localparam int MEAN_SAMPLE_END = 440 / PERIOD_NS;
  localparam int MEAN_CLAMP_END = 400 / PERIOD_NS;

  // reset and its sample, from a read's start or the mean reset
  localparam int RESET_END = 100 / PERIOD_NS;
  localparam int RESET_CLAMP_START = 0;
  localparam int RESET_CLAMP_END = 320 / PERIOD_NS;
  localparam int RESET_SAMPLE_END = 340 / PERIOD_NS;

  // read, from its start
  localparam int ROW_SELECT_END = 400 / PERIOD_NS;
  localparam int INPUT_CLAMP_END = 380 / PERIOD_NS;
  localparam int HOLD_SELECT_START = 360 / PERIOD_NS;
  localparam int CROWBAR_START = 400 / PERIOD_NS;
  localparam int ADC_END = 1400 / PERIOD_NS;
  localparam int HOLD_SELECT_END = 1500 / PERIOD_NS;
  localparam int INPUT_CLAMP_START = 1520 / PERIOD_NS;

  localparam int COUNT_BITS = $clog2(FRAME);

  typedef enum logic [1:0] {IDLE, EXPOSE, READOUT} state_t;

  // one bit a control, bit 0 (en) to bit 28 (adc)
  typedef struct packed {
    logic adc, zra, ra, zsa, sa, zo, o11, o10, o01, o00, c11, c10, c01, c00;
    logic zr, r, zs1, zs0, s1, s0, selb, sel1, sel0, rstb, rst1, rst0, shr, frz, en;
  } controls_t;

  state_t state, next_state;
  logic [COUNT_BITS-1:0] count, next_count;
  logic expose_last, frame_last;
  controls_t controls, next_controls;

  // take a request on its rising edge, and only while idle
  wire expose_start = expose_req && !expose_last;
  wire frame_start = frame_req && !frame_last;

  always_comb begin
    next_state = state;
    next_count = count + 1'b1;
    case (state)
      IDLE: begin
        // Both requests in one cycle start the frame and drop the exposure start.
        next_count = '0;
        if (frame_start) next_state = READOUT;
        else if (expose_start) next_state = EXPOSE;
      end
      EXPOSE:
        if (int'(count) == PIXEL_RESET - 1) begin
          next_state = IDLE;
          next_count = '0;
        end
      READOUT:
        if (int'(count) == FRAME - 1) begin
          next_state = IDLE;
          next_count = '0;
        end
      default: begin
        next_state = IDLE;
        next_count = '0;
      end
    endcase
  end

  // decode the controls of the next cycle, so each one leaves a flip-flop
  function automatic logic active(input int cycle, input int first, input int last);
    return cycle >= first && cycle < last;
  endfunction

  function automatic logic in_read(input int cycle, input int slot, input int first, input int last);
    return active(cycle, FIRST_READ + slot * READ_PITCH + first, FIRST_READ + slot * READ_PITCH + last);
  endfunction

  function automatic logic in_any_read(input int cycle, input int first, input int last);
    logic hit = 1'b0;
    for (int slot = 0; slot < READS; slot++) hit |= in_read(cycle, slot, first, last);
    return hit;
  endfunction

  always_comb begin
    int cycle;
    cycle = int'(next_count);
    next_controls = '0;

    if (next_state == EXPOSE) begin
      next_controls.rst0 = 1'b1;
      next_controls.rst1 = 1'b1;
    end

    if (next_state == READOUT) begin
      next_controls.en = 1'b1;

      // row signals
      next_controls.s1 = active(cycle, ROW1_SAMPLE, ROW1_SAMPLE + SAMPLE_END);
      next_controls.zs1 = active(cycle, ROW1_SAMPLE, ROW1_SAMPLE + SAMPLE_CLAMP_END);
      next_controls.s0 = active(cycle, ROW0_SAMPLE, ROW0_SAMPLE + SAMPLE_END);
      next_controls.zs0 = active(cycle, ROW0_SAMPLE, ROW0_SAMPLE + SAMPLE_CLAMP_END);

      // freeze and mean sample
      next_controls.frz = active(cycle, FREEZE, FREEZE + FREEZE_END);
      next_controls.shr = active(cycle, FREEZE + SHARE_START, FREEZE + SHARE_END);
      next_controls.selb = active(cycle, FREEZE + MEAN_START, FREEZE + MEAN_SELECT_END);
      next_controls.sa = active(cycle, FREEZE + MEAN_START, FREEZE + MEAN_SAMPLE_END);
      next_controls.zsa = active(cycle, FREEZE + MEAN_START, FREEZE + MEAN_CLAMP_END);

      // mean reset and its sample
      next_controls.rstb = active(cycle, MEAN_RESET, MEAN_RESET + RESET_END);
      next_controls.zra = active(cycle, MEAN_RESET + RESET_CLAMP_START, MEAN_RESET + RESET_CLAMP_END);
      next_controls.ra = active(cycle, MEAN_RESET + RESET_CLAMP_START, MEAN_RESET + RESET_SAMPLE_END);

      // row reset and select, for the signal samples and the reads
      next_controls.rst0 = in_read(cycle, 0, 0, RESET_END) || in_read(cycle, 1, 0, RESET_END);
      next_controls.rst1 = in_read(cycle, 2, 0, RESET_END) || in_read(cycle, 3, 0, RESET_END);
      next_controls.sel0 = active(cycle, ROW0_SAMPLE, ROW0_SAMPLE + SAMPLE_SELECT_END)
                        || in_read(cycle, 0, 0, ROW_SELECT_END) || in_read(cycle, 1, 0, ROW_SELECT_END);
      next_controls.sel1 = active(cycle, ROW1_SAMPLE, ROW1_SAMPLE + SAMPLE_SELECT_END)
                        || in_read(cycle, 2, 0, ROW_SELECT_END) || in_read(cycle, 3, 0, ROW_SELECT_END);

      // reset samples of the reads
      next_controls.zr = in_any_read(cycle, RESET_CLAMP_START, RESET_CLAMP_END);
      next_controls.r = in_any_read(cycle, RESET_CLAMP_START, RESET_SAMPLE_END);

      // hold selects and crowbars of pixels 00, 01, 10, 11
      next_controls.o00 = in_read(cycle, 0, HOLD_SELECT_START, HOLD_SELECT_END);
      next_controls.o01 = in_read(cycle, 1, HOLD_SELECT_START, HOLD_SELECT_END);
      next_controls.o10 = in_read(cycle, 2, HOLD_SELECT_START, HOLD_SELECT_END);
      next_controls.o11 = in_read(cycle, 3, HOLD_SELECT_START, HOLD_SELECT_END);
      next_controls.c00 = in_read(cycle, 0, CROWBAR_START, HOLD_SELECT_END);
      next_controls.c01 = in_read(cycle, 1, CROWBAR_START, HOLD_SELECT_END);
      next_controls.c10 = in_read(cycle, 2, CROWBAR_START, HOLD_SELECT_END);
      next_controls.c11 = in_read(cycle, 3, CROWBAR_START, HOLD_SELECT_END);
      next_controls.adc = in_any_read(cycle, CROWBAR_START, ADC_END);

      // The input clamp is closed whenever no hold is selected. It opens
      // before the crowbar and closes again 20 ns after the select opens.
      next_controls.zo = !in_any_read(cycle, INPUT_CLAMP_END, INPUT_CLAMP_START);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      controls <= '0;
      busy <= 1'b0;
      // A request already high when reset ends must fall and rise again.
      expose_last <= 1'b1;
      frame_last <= 1'b1;
    end else begin
      state <= next_state;
      count <= next_count;
      controls <= next_controls;
      busy <= next_state != IDLE;
      expose_last <= expose_req;
      frame_last <= frame_req;
    end
  end

  assign {adc, zra, ra, zsa, sa, zo, o11, o10, o01, o00, c11, c10, c01, c00,
          zr, r, zs1, zs0, s1, s0, selb, sel1, sel0, rstb, rst1, rst0, shr, frz, en} = controls;

endmodule
