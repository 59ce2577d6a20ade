// ------------------------------------------------------------------
// vigla_ctrl_tb.sv -- self-checking testbench of vigla_ctrl
// ------------------------------------------------------------------

module vigla_ctrl_tb #(
  parameter int SEED = 1
);

  // ----------------------------------------------------------------
  // Timing and limits
  // ----------------------------------------------------------------

  localparam real CLOCK_NS      = 31.25;
  localparam int  WINDOW_CYCLES = 32;
  localparam int  SEARCH_CYCLES = 207;     // pd falling to ready rising
  localparam int  WAKE_CYCLES   = 216;     // en rising to ready, with margin
  localparam real FC_GOAL_HZ    = 2.0e6;
  localparam real FC_TOLERANCE  = 0.05;
  localparam real REPLICA_FIXED = 37.7;    // fixed part of rep_array, in units
  localparam real DECISION_NS   = 2.0;
  localparam int  MAX_REPORTS   = 40;
  localparam real TIME_LIMIT_NS = 2.0e7;

  localparam int  OFF = 0, BIAS = 1, RESET = 2, INTEGRATE = 3, STROBE = 4, SETTLE = 5, READY = 6;

  // ----------------------------------------------------------------
  // Controller, filter and cutoff probe
  // ----------------------------------------------------------------

  logic       clk, en, por_n, cmp;
  logic       pd, pd_tune, rst_rep, strobe, ready;
  logic [4:0] code;
  logic [1:0] gain;
  real        vin, vout, fc_hz;

  logic [4:0] probe_code;
  logic [1:0] probe_gain;
  logic       probe_pd;
  real        probe_vin, probe_vout, probe_fc_hz;

  vigla_ctrl dut (.*);

  // Only the cutoff matters here, so the filter steps coarsely and
  // carries no noise.
  vigla_filter #(.STEP_NS(0.5), .NOISE_ON(1'b0)) filter (.*);

  // A second instance, swept alone, gives the cutoff at every code.
  vigla_filter #(.STEP_NS(0.5), .NOISE_ON(1'b0)) probe (
    .vin   (probe_vin),
    .gain  (probe_gain),
    .code  (probe_code),
    .pd    (probe_pd),
    .vout  (probe_vout),
    .fc_hz (probe_fc_hz)
  );

  initial begin
    clk = 1'b0;
    forever #(CLOCK_NS / 2.0) clk = !clk;
  end

  // ----------------------------------------------------------------
  // Failures
  // ----------------------------------------------------------------

  int    failures;
  int    cycles_checked;
  string case_name;

  function automatic void fail(string what);
    failures++;
    if (failures <= MAX_REPORTS)
      $display("FAIL %12.3f ns  %s: %s", $realtime, case_name, what);
  endfunction

  // ----------------------------------------------------------------
  // Behavioural replica and comparator
  // ----------------------------------------------------------------

  // target is the exact filter code that gives 2.0 MHz. rep_array is half
  // an LSB smaller than cap_array, so a trial code crosses vref at
  // window * (fixed + code - 1/2) / (fixed + target).
  real        target;
  real        ramp;            // replica output over vref
  real        ramp_since;
  logic       ramp_running;
  logic [4:0] ramp_code;
  logic       decision;

  function automatic real crossing_ns(int trial);
    return WINDOW_CYCLES * CLOCK_NS * (REPLICA_FIXED + real'(trial) - 0.5)
           / (REPLICA_FIXED + target);
  endfunction

  function automatic void integrate();
    if (ramp_running)
      ramp = ramp + ($realtime - ramp_since) / crossing_ns(int'(ramp_code));
    ramp_since = $realtime;
  endfunction

  initial begin
    ramp         = 0.0;
    ramp_since   = 0.0;
    ramp_running = 1'b0;
    ramp_code    = 5'd16;
  end

  // ramp held at vss in reset and with the replica off
  always @(rst_rep or pd_tune or code) begin
    integrate();
    ramp_running = !rst_rep && !pd_tune;
    ramp_code    = code;
    if (!ramp_running)
      ramp = 0.0;
  end

  always @(posedge strobe) begin
    integrate();
    decision = ramp > 1.0;
    #(DECISION_NS);
    cmp = decision;
  end

  // largest code whose ramp passes vref inside the window
  function automatic int search_result();
    for (int trial = 31; trial > 0; trial--)
      if (crossing_ns(trial) < WINDOW_CYCLES * CLOCK_NS)
        return trial;
    return 0;
  endfunction

  // ----------------------------------------------------------------
  // Cutoff of the filter model
  // ----------------------------------------------------------------

  real fc_table [32];
  real fc_scale;
  int  expected_code;

  task automatic read_cutoffs();
    probe_vin  = 0.0;
    probe_gain = 2'd0;
    probe_pd   = 1'b0;
    for (int trial = 0; trial < 32; trial++) begin
      probe_code = 5'(trial);
      #(4.0 * CLOCK_NS);
      fc_table[trial] = probe_fc_hz;
    end

    for (int trial = 0; trial < 32; trial++)
      if (!(fc_table[trial] > 0.0) || (trial > 0 && !(fc_table[trial] < fc_table[trial - 1])))
        fail($sformatf("filter model cutoff %g Hz at code %0d is not positive and falling",
                       fc_table[trial], trial));
  endtask

  // 1/fc is linear in the capacitance, so it is interpolated between codes
  function automatic real cutoff_at(real exact);
    int  low;
    real inverse;
    low     = (exact < 1.0) ? 0 : (exact >= 30.0) ? 30 : int'($floor(exact));
    inverse = 1.0 / fc_table[low]
              + (exact - real'(low)) * (1.0 / fc_table[low + 1] - 1.0 / fc_table[low]);
    return 1.0 / inverse;
  endfunction

  // The filter's cutoff is scaled so that the target lands at 2.0 MHz.
  task automatic aim(real exact);
    target        = exact;
    fc_scale      = FC_GOAL_HZ / cutoff_at(exact);
    expected_code = search_result();
  endtask

  function automatic real random_target();
    return -0.45 + 31.9 * real'($urandom_range(0, 100000)) / 100000.0;
  endfunction

  // ----------------------------------------------------------------
  // Invariant checks, once a cycle
  // ----------------------------------------------------------------

  int         quiet_cycles;    // whole cycles, falling edge to falling edge, with en low
  logic       en_seen;
  int         gated_edges;
  int         gated_edges_seen;
  int         cycles_awake;
  logic       was_ready;
  logic [4:0] ready_code;
  logic       checking;
  real        worst_error;

  real        gated_rise;
  real        scramble_time;

  always @(posedge dut.gated_clk) begin
    gated_edges++;
    gated_rise = $realtime;
  end

  // a gated pulse must be a whole clock high phase
  always @(negedge dut.gated_clk)
    if (checking && $realtime - scramble_time > CLOCK_NS
        && ($realtime - gated_rise < CLOCK_NS / 2.0 - 0.002 || clk))
      fail($sformatf("runt of %.3f ns on the gated clock", $realtime - gated_rise));

  always @(posedge en)
    en_seen = 1'b1;

  always @(negedge clk)
    if (checking)
      check_cycle();

  function automatic void check_cycle();
    real cutoff;
    real error;

    cycles_checked++;
    cycles_awake = pd ? 0 : cycles_awake + 1;
    quiet_cycles = (en_seen || en) ? 0 : quiet_cycles + 1;
    en_seen      = en;

    // code range
    if ($isunknown({pd, pd_tune, rst_rep, strobe, code, ready}))
      fail("unknown output");
    if (int'(code) > 31)
      fail($sformatf("code %0d out of range", code));

    // ready only with the cutoff in limit
    if (ready) begin
      cutoff = fc_hz * fc_scale;
      error  = cutoff / FC_GOAL_HZ - 1.0;
      if (error > worst_error || -error > worst_error)
        worst_error = error < 0.0 ? -error : error;
      if (cutoff < FC_GOAL_HZ * (1.0 - FC_TOLERANCE) || cutoff > FC_GOAL_HZ * (1.0 + FC_TOLERANCE))
        fail($sformatf("ready with the cutoff at %.4f MHz (code %0d, target %.2f)",
                       cutoff * 1.0e-6, code, target));
      if (int'(code) != expected_code)
        fail($sformatf("ready with code %0d where the search ends at %0d (target %.2f)",
                       code, expected_code, target));
      if (pd || !pd_tune)
        fail("ready with the filter powered down or the replica on");
      if (!was_ready && cycles_awake - 1 < SEARCH_CYCLES)
        fail($sformatf("ready %0d cycles after pd fell, a whole search takes %0d",
                       cycles_awake - 1, SEARCH_CYCLES));
      if (was_ready && code != ready_code)
        fail($sformatf("code moved from %0d to %0d while ready", ready_code, code));
    end
    if (was_ready && !ready && !pd)
      fail("ready fell without a power-down");

    // power-down draws only leakage
    // en falls up to half a cycle before the first quiet cycle begins, so
    // the off state is due after three quiet cycles and the gate is shut
    // from the fourth.
    if (quiet_cycles >= 3 && (!pd || !pd_tune || rst_rep || strobe || ready))
      fail($sformatf("outputs not in power-down %0d cycles after en fell", quiet_cycles));
    if (quiet_cycles >= 4 && gated_edges != gated_edges_seen)
      fail($sformatf("gated clock running %0d cycles after en fell", quiet_cycles));

    gated_edges_seen = gated_edges;
    was_ready        = ready;
    ready_code       = code;
  endfunction

  // ----------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------

  task automatic cycles(int count);
    repeat (count) @(posedge clk);
  endtask

  // random point in the next clock cycle
  task automatic at_phase();
    @(posedge clk);
    #(0.001 * real'($urandom_range(0, 31249)));
  endtask

  task automatic await_ready(int limit);
    int waited;
    waited = 0;
    while (!ready && waited < limit) begin
      @(negedge clk);
      waited++;
    end
    if (!ready)
      fail($sformatf("no ready within %0d cycles", limit));
  endtask

  task automatic wake();
    gain = 2'($urandom);
    at_phase();
    en = 1'b1;
    await_ready(WAKE_CYCLES);
    cycles(4);
  endtask

  task automatic sleep();
    at_phase();
    en = 1'b0;
    cycles(8);
  endtask

  // Registers take random values as the supply comes up, and por_n falls
  // with them, so that the asynchronous reset acts at once as in silicon.
  task automatic scramble();
    scramble_time = $realtime;
    por_n         = 1'b1;
    force dut.state                      = 3'($urandom);
    force dut.count                      = 5'($urandom);
    force dut.bit_index                  = 3'($urandom);
    force dut.code                       = 5'($urandom);
    force dut.pd                         = 1'($urandom);
    force dut.pd_tune                    = 1'($urandom);
    force dut.rst_rep                    = 1'($urandom);
    force dut.strobe                     = 1'($urandom);
    force dut.ready                      = 1'($urandom);
    force dut.en_meta                    = 1'($urandom);
    force dut.en_sync                    = 1'($urandom);
    force dut.clock_gate.enable_latched  = 1'($urandom);
    #0.001;
    release dut.state;
    release dut.count;
    release dut.bit_index;
    release dut.code;
    release dut.pd;
    release dut.pd_tune;
    release dut.rst_rep;
    release dut.strobe;
    release dut.ready;
    release dut.en_meta;
    release dut.en_sync;
    release dut.clock_gate.enable_latched;
    por_n = 1'b0;
  endtask

  // ----------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------

  // supply up with en tied high
  task automatic supply_up(int episode, int hold_cycles);
    case_name = $sformatf("supply-up %0d", episode);
    en  = 1'b1;
    cmp = 1'($urandom);
    scramble();
    cycles(hold_cycles);
    at_phase();
    por_n = 1'b1;
    await_ready(WAKE_CYCLES);
    cycles(4);
    sleep();
  endtask

  // whole code range, both ends, either side of each code
  task automatic sweep_targets();
    real offsets [5] = '{-0.45, -0.2, 0.0, 0.2, 0.45};
    for (int step = 0; step < 32; step++)
      foreach (offsets[index]) begin
        case_name = $sformatf("target %.2f", real'(step) + offsets[index]);
        aim(real'(step) + offsets[index]);
        wake();
        sleep();
      end
  endtask

  // en dropped after every cycle count of a wake-up, for 1 to 8 cycles
  int dropped [7];
  int dropped_step [7][5];

  task automatic drop_everywhere();
    for (int delay = 0; delay <= WAKE_CYCLES; delay++) begin
      case_name = $sformatf("en dropped after %0d cycles", delay);
      aim(random_target());
      at_phase();
      en = 1'b1;
      cycles(delay);
      at_phase();
      if (int'(dut.state) < 7) begin
        dropped[int'(dut.state)]++;
        if (int'(dut.bit_index) < 5)
          dropped_step[int'(dut.state)][int'(dut.bit_index)]++;
      end
      en = 1'b0;
      cycles(1 + delay % 8);
      wake();
      sleep();
    end

    for (int state = OFF; state <= READY; state++)
      if (dropped[state] == 0)
        fail($sformatf("en never dropped in state %0d", state));
    for (int state = RESET; state <= STROBE; state++)
      for (int step = 0; step < 5; step++)
        if (dropped_step[state][step] == 0)
          fail($sformatf("en never dropped in state %0d at bit %0d", state, step));
  endtask

  // runt on en, starting at start_ns from a rising or falling clock edge
  task automatic runt(logic level, logic at_rise, real start_ns, real width_ns);
    @(posedge clk);
    #((at_rise ? CLOCK_NS : 1.5 * CLOCK_NS) + start_ns);
    en = level;
    #(width_ns);
    en = !level;
  endtask

  task automatic runts();
    real widths [6] = '{0.005, 0.05, 0.5, 2.0, 8.0, 20.0};
    real starts [11] = '{-20.0, -8.0, -2.0, -0.5, -0.05, -0.005, 0.0, 0.005, 0.05, 0.5, 2.0};
    for (int kind = 0; kind < 3; kind++)
      for (int side = 0; side < 2; side++)
        foreach (widths[width])
          foreach (starts[start]) begin
            case_name = $sformatf("%s runt %.3f ns at %.3f ns from the %s edge",
                                  kind == 0 ? "high" : kind == 1 ? "ready low" : "search low",
                                  widths[width], starts[start], side == 0 ? "rising" : "falling");
            aim(random_target());
            if (kind == 0) begin
              runt(1'b1, side == 0, starts[start], widths[width]);
              cycles(12);
            end else begin
              if (kind == 1)
                wake();
              else begin
                at_phase();
                en = 1'b1;
                cycles($urandom_range(4, 200));
              end
              runt(1'b0, side == 0, starts[start], widths[width]);
              await_ready(WAKE_CYCLES + 8);
              cycles(4);
              sleep();
            end
          end
  endtask

  // power-on reset pulses during operation
  task automatic por_pulses(int count);
    for (int pulse = 0; pulse < count; pulse++) begin
      case_name = $sformatf("por_n pulse %0d", pulse);
      aim(random_target());
      at_phase();
      en = 1'b1;
      cycles($urandom_range(0, WAKE_CYCLES + 10));
      at_phase();
      por_n = 1'b0;
      #(0.05 + 0.001 * real'($urandom_range(0, 100000)));
      por_n = 1'b1;
      await_ready(WAKE_CYCLES + 4);
      cycles(4);
      sleep();
    end
  endtask

  // unused state code met during a wake-up
  task automatic unused_state(int episode);
    case_name = $sformatf("unused state %0d", episode);
    aim(random_target());
    at_phase();
    en = 1'b1;
    cycles($urandom_range(0, 200));
    at_phase();
    force dut.state = 3'd7;
    #0.001;
    release dut.state;
    await_ready(WAKE_CYCLES + 4);
    cycles(4);
    sleep();
  endtask

  // ----------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------

  initial begin
    void'($urandom(SEED));
    failures         = 0;
    cycles_checked   = 0;
    quiet_cycles     = 0;
    en_seen          = 1'b0;
    gated_edges      = 0;
    gated_edges_seen = 0;
    cycles_awake     = 0;
    was_ready        = 1'b0;
    ready_code       = 5'd16;
    decision         = 1'b0;
    fc_scale         = 0.0;
    expected_code    = -1;
    target           = 16.0;
    vin              = 0.1;
    gain             = 2'd0;
    en               = 1'b1;
    cmp              = 1'b0;
    por_n            = 1'b0;
    worst_error      = 0.0;
    gated_rise       = 0.0;
    scramble_time    = 0.0;
    checking         = 1'b1;

    // first supply-up holds por_n while the cutoffs are read
    case_name = "supply-up 0";
    scramble();
    read_cutoffs();
    aim(random_target());
    at_phase();
    por_n = 1'b1;
    await_ready(WAKE_CYCLES);
    cycles(4);
    sleep();

    for (int episode = 1; episode <= 16; episode++) begin
      aim(random_target());
      supply_up(episode, $urandom_range(1, 60));
    end

    sweep_targets();
    drop_everywhere();
    runts();
    por_pulses(24);
    for (int episode = 0; episode < 8; episode++)
      unused_state(episode);

    $display("vigla_ctrl_tb: %0d cycles checked, seed %0d", cycles_checked, SEED);
    $display("vigla_ctrl_tb: en dropped %0d, %0d, %0d, %0d, %0d, %0d and %0d times in states 0 to 6",
             dropped[0], dropped[1], dropped[2], dropped[3], dropped[4], dropped[5], dropped[6]);
    $display("vigla_ctrl_tb: worst cutoff while ready %.3f %% from 2.0 MHz", 100.0 * worst_error);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(TIME_LIMIT_NS);
    $fatal(1, "vigla_ctrl_tb did not finish within %.0f ns", TIME_LIMIT_NS);
  end

endmodule
