// FERLA sequencer testbench

`timescale 1ns / 1ps

module ferla_seq_tb;

  localparam int PERIOD = 20;
  localparam int CONTROLS = 29;
  localparam int FRAME_CYCLES = 700;
  localparam int EXPOSE_CYCLES = 50;
  localparam int MAX_LATENCY = 4;
  localparam int SHOWN_FAILURES = 20;
  localparam int EN = 0;
  localparam int RST0 = 3;

  typedef logic [CONTROLS-1:0] vector_t;

  string control_names[CONTROLS] = '{
    "en", "frz", "shr", "rst0", "rst1", "rstb", "sel0", "sel1", "selb", "s0", "s1", "zs0", "zs1", "r", "zr",
    "c00", "c01", "c10", "c11", "o00", "o01", "o10", "o11", "zo", "sa", "zsa", "ra", "zra", "adc"};

  logic clk, rst_n, expose_req, frame_req;
  logic en, frz, shr, rst0, rst1, rstb, sel0, sel1, selb, s0, s1, zs0, zs1, r, zr;
  logic c00, c01, c10, c11, o00, o01, o10, o11, zo, sa, zsa, ra, zra, adc, busy;

  ferla_seq dut (.*);

  vector_t actual;
  assign actual = {adc, zra, ra, zsa, sa, zo, o11, o10, o01, o00, c11, c10, c01, c00,
                   zr, r, zs1, zs0, s1, s0, selb, sel1, sel0, rstb, rst1, rst0, shr, frz, en};

  vector_t frame_expected[];
  vector_t expose_expected[];

  int checks = 0;
  int failures = 0;
  logic [CONTROLS:0] unknown_seen = '0;
  int frame_latency = -1;
  int expose_latency = -1;

  // cycle of the sequence being followed, for the stimulus threads
  int sequence_cycle = -1;

  // cycles left before a request falls, 0 while it is held
  int expose_hold = 0;
  int frame_hold = 0;

  bit clock_running = 0;
  always begin
    wait (clock_running);
    clk = 1'b0;
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2);
  end

  // Lower a request 1 ns after the edge that sampled it for the last time,
  // clear of the edge itself.
  always @(posedge clk) begin
    #1;
    if (expose_hold > 0) begin
      expose_hold--;
      if (expose_hold == 0) expose_req = 1'b0;
    end
    if (frame_hold > 0) begin
      frame_hold--;
      if (frame_hold == 0) frame_req = 1'b0;
    end
  end

  // read one expected file: comment lines, then one vector a line
  task automatic load(input string path, input int cycles, output vector_t vectors[]);
    int file, code, count;
    string line;
    vector_t value;
    vectors = new[cycles];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    count = 0;
    forever begin
      line = "";
      code = $fgets(line, file);
      if (code == 0) break;
      if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      if (line.len() >= 2 && line.substr(0, 1) == "//") begin
        if (count > 0) $fatal(1, "%s: comment after the vectors", path);
        continue;
      end
      if (line.len() != 8) $fatal(1, "%s: line '%s' is not 8 hex digits", path, line);
      for (int i = 0; i < 8; i++)
        if (!((line[i] >= "0" && line[i] <= "9") || (line[i] >= "a" && line[i] <= "f")))
          $fatal(1, "%s: line '%s' is not 8 lowercase hex digits", path, line);
      if (line[0] > "1") $fatal(1, "%s: line '%s' sets bits above bit %0d", path, line, CONTROLS - 1);
      if (count >= cycles) $fatal(1, "%s: more than %0d vectors", path, cycles);
      code = $sscanf(line, "%h", value);
      if (code != 1) $fatal(1, "%s: line '%s' unread", path, line);
      vectors[count] = value;
      count++;
    end
    $fclose(file);
    if (count != cycles) $fatal(1, "%s: %0d vectors, %0d expected", path, count, cycles);
    $display("ferla_seq_tb: read %0d vectors from %s", count, path);
  endtask

  function automatic string differing(input logic [CONTROLS:0] wanted, input logic [CONTROLS:0] got);
    string list = "";
    for (int index = 0; index <= CONTROLS; index++)
      if (got[index] !== wanted[index]) begin
        if (index == CONTROLS) list = {list, " busy"};
        else list = {list, " ", control_names[index]};
      end
    return list;
  endfunction

  // Compare every output, and busy unless expected_busy is z, with the
  // cycle's expected values.
  task automatic check(input vector_t expected, input logic expected_busy, input string what, input int cycle);
    logic [CONTROLS:0] got, wanted;
    got = {busy, actual};
    wanted = {expected_busy === 1'bz ? busy : expected_busy, expected};
    if (expected_busy === 1'bz && $isunknown(busy)) wanted[CONTROLS] = 1'b0;
    checks++;
    if (got !== wanted) begin
      failures++;
      if (failures <= SHOWN_FAILURES)
        $display("FAIL %s, cycle %0d (%0d ns): expected %08h busy %b, got %08h busy %b, differing:%s",
                 what, cycle, $time, expected, wanted[CONTROLS], actual, busy, differing(wanted, got));
    end
  endtask

  // note each output that is X or Z after reset
  task automatic check_known();
    logic [CONTROLS:0] got;
    got = {busy, actual};
    for (int index = 0; index <= CONTROLS; index++)
      if ($isunknown(got[index])) unknown_seen[index] = 1'b1;
  endtask

  task automatic idle(input int cycles, input string what);
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(negedge clk);
      check_known();
      check('0, 1'b0, what, cycle);
    end
  endtask

  // raise requests for a number of clock edges, or hold them with edges = 0
  task automatic request(input bit expose, input bit frame, input int edges);
    if (expose) begin
      expose_req = 1'b1;
      expose_hold = edges;
    end
    if (frame) begin
      frame_req = 1'b1;
      frame_hold = edges;
    end
  endtask

  // find a sequence's first cycle after its request, then compare cycles 0 to last
  task automatic follow(input bit frame, input int last);
    string what;
    int waited, mark;
    vector_t expected;
    what = frame ? "frame" : "exposure start";
    mark = frame ? EN : RST0;
    if (last < 0) last = (frame ? FRAME_CYCLES : EXPOSE_CYCLES) - 1;
    sequence_cycle = -1;

    waited = 0;
    forever begin
      @(negedge clk);
      if (actual[mark] === 1'b1) break;
      check('0, 1'bz, {what, " before its start"}, waited - MAX_LATENCY);
      waited++;
      if (waited > MAX_LATENCY) begin
        failures++;
        $display("FAIL %s: no %s within %0d cycles of its request", what, control_names[mark], MAX_LATENCY);
        return;
      end
    end

    // the start must follow the request by the same number of cycles every time
    checks++;
    if (frame && frame_latency < 0) frame_latency = waited;
    if (!frame && expose_latency < 0) expose_latency = waited;
    if (waited != (frame ? frame_latency : expose_latency)) begin
      failures++;
      $display("FAIL %s: started %0d cycles after its request, %0d before", what, waited,
               frame ? frame_latency : expose_latency);
    end

    for (int cycle = 0; cycle <= last; cycle++) begin
      if (cycle > 0) @(negedge clk);
      sequence_cycle = cycle;
      expected = frame ? frame_expected[cycle] : expose_expected[cycle];
      check(expected, 1'b1, what, cycle);
    end
  endtask

  // assert reset between clock edges and expect power-down at once
  task automatic reset_now(input string what);
    #(PERIOD / 4) rst_n = 1'b0;
    #1;
    check_known();
    check('0, 1'b0, what, 0);
  endtask

  initial begin
    string expected_dir;
    if (!$value$plusargs("expected=%s", expected_dir)) expected_dir = "tb/expected";
    load({expected_dir, "/frame.hex"}, FRAME_CYCLES, frame_expected);
    load({expected_dir, "/expose.hex"}, EXPOSE_CYCLES, expose_expected);

    // reset with the requests unknown, first with the clock unknown too
    $display("ferla_seq_tb: reset with unknown inputs");
    expose_req = 1'bx;
    frame_req = 1'bx;
    clk = 1'bx;
    #5 rst_n = 1'b0;
    #5;
    check_known();
    check('0, 1'b0, "reset with the clock unknown", 0);
    clock_running = 1;
    idle(5, "reset with the requests unknown");
    expose_req = 1'b0;
    frame_req = 1'b0;
    rst_n = 1'b1;
    idle(10, "idle after reset");

    $display("ferla_seq_tb: exposure start");
    request(1, 0, 2);
    follow(0, -1);
    idle(20, "idle after the exposure start");

    $display("ferla_seq_tb: frame");
    request(0, 1, 2);
    follow(1, -1);
    idle(20, "idle after the frame");

    $display("ferla_seq_tb: requests during an exposure start");
    request(1, 0, 1);
    sequence_cycle = -1;
    fork
      begin
        wait (sequence_cycle == 10);
        request(0, 1, 3);
        wait (sequence_cycle == 30);
        request(1, 1, 1);
      end
    join_none
    follow(0, -1);
    disable fork;
    request(1, 0, 2);
    idle(20, "idle after requests during an exposure start");

    $display("ferla_seq_tb: requests during a frame");
    request(0, 1, 1);
    sequence_cycle = -1;
    fork
      begin
        wait (sequence_cycle == 5);
        request(1, 0, 2);
        wait (sequence_cycle == 350);
        request(1, 1, 4);
      end
    join_none
    follow(1, -1);
    disable fork;
    request(0, 1, 0);
    idle(30, "idle with a request raised in the frame's last cycle");
    frame_req = 1'b0;
    idle(5, "idle after requests during a frame");

    $display("ferla_seq_tb: requests held high");
    request(0, 1, 0);
    follow(1, -1);
    idle(100, "idle with the frame request held");
    frame_req = 1'b0;
    idle(3, "idle after the frame request fell");
    request(1, 0, 0);
    follow(0, -1);
    idle(60, "idle with the exposure request held");
    expose_req = 1'b0;
    idle(3, "idle after the exposure request fell");

    // the frame is taken when both requests rise together
    $display("ferla_seq_tb: both requests at once");
    request(1, 1, 2);
    follow(1, -1);
    idle(20, "idle after both requests");

    $display("ferla_seq_tb: reset in the middle of a frame");
    request(0, 1, 2);
    follow(1, 400);
    reset_now("reset in a frame");
    idle(3, "reset held");
    rst_n = 1'b1;
    idle(10, "idle after reset in a frame");

    $display("ferla_seq_tb: request held through reset");
    frame_req = 1'b1;
    reset_now("reset with the frame request high");
    idle(3, "reset held with the frame request high");
    rst_n = 1'b1;
    idle(20, "idle with the frame request held since reset");
    frame_req = 1'b0;
    idle(2, "idle after the frame request fell");

    $display("ferla_seq_tb: frame after reset");
    request(0, 1, 2);
    follow(1, -1);
    idle(20, "idle after the last frame");

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("unknown_after_reset = %0d", $countones(unknown_seen));
    $finish;
  end

  // stop a bench that hangs
  initial begin
    #(PERIOD * 20000);
    $fatal(1, "time-out");
  end

endmodule
