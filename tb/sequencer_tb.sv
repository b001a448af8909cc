// Sequencer bench
`timescale 1ns / 1ps

module sequencer_tb #(
    // Gate-level runs set the netlist's longest delay from a clock edge or a fall to the outputs
    parameter realtime OUTPUT_DELAY = 0.0
);

  localparam int N_BIAS = 12;
  localparam int N_TAP = 12;
  localparam int WAKE_EDGES = 3 + N_BIAS + N_TAP;
  localparam realtime PERIOD = 6.4;
  localparam realtime GUARD = 0.01;
  localparam realtime STEP = 0.001;
  localparam realtime WAKE_MAX = WAKE_EDGES * PERIOD;

  logic clk, rst_n, en, bias_ok;
  logic bias_en, tap_en, ready;

  sequencer dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .bias_ok(bias_ok),
      .bias_en(bias_en),
      .tap_en(tap_en),
      .ready(ready)
  );

  int failures = 0;
  int unknown_outputs = 0;
  int glitches = 0;
  bit checking = 0;
  bit reset_test = 0;

  // Print the first failures and glitches, and count the rest
  localparam int PRINTED = 100;

  task automatic fail(input string message);
    failures++;
    if (failures <= PRINTED) $display("FAIL %0.3f ns: %s", $realtime, message);
    if (failures == PRINTED) $display("* further failures are counted but not printed");
  endtask

  // Drive the clock
  // The reset test drives clk by hand, so the free-running clock starts only when it is done.
  bit clock_on = 0;
  int edges = 0;

  initial begin
    wait (clock_on);
    forever begin
      #(PERIOD / 2) clk = 1;
      edges++;
      #(PERIOD / 2) clk = 0;
    end
  end

  // Model the analog side
  // bias_ok follows the reference current and the supply, not bias_en: in the bias block the
  // detector runs from the always-on reference diodes, and the sequencer keeps bias_en low until
  // bias_ok is high. The reference branch settles before bias_ok rises, and a reference pulse
  // shorter than the settling time never shows.
  localparam realtime REFERENCE_SETTLE = 40.0;
  localparam realtime REFERENCE_LOSS = 2.0;
  localparam realtime DETECTOR_DELAY = 5.0;
  localparam real TRIP_RISING = 3.05;
  localparam real TRIP_FALLING = 3.03;

  logic reference = 0;
  logic reference_ok, detector, supply_ok;
  real vcc = 0.0;

  assign #(REFERENCE_SETTLE, REFERENCE_LOSS) reference_ok = reference;

  always @(vcc) begin
    if (vcc > TRIP_RISING) detector = 1;
    else if (vcc < TRIP_FALLING) detector = 0;
  end

  assign #(DETECTOR_DELAY) supply_ok = detector;

  always @(reference_ok, supply_ok) if (!reset_test) bias_ok = reference_ok & supply_ok;

  // Note the last fall of a reset input
  // The outputs of a netlist may still be high for OUTPUT_DELAY after it, and a high pulse that
  // it cuts short is expected.
  realtime last_fall = -1.0e6;

  always @(negedge en or negedge bias_ok or negedge rst_n) last_fall = $realtime;

  function automatic bit settling();
    return $realtime - last_fall < OUTPUT_DELAY + GUARD;
  endfunction

  // Count edges
  int ok_edges = 0;
  int bias_en_edge = 0;
  int tap_en_edge = 0;
  int ready_edge = 0;
  realtime ready_time = 0;

  always @(posedge clk) ok_edges = (en && bias_ok) ? ok_edges + 1 : 0;
  always @(negedge en or negedge bias_ok) ok_edges = 0;

  // Check the order and the counts
  always @(posedge bias_en) begin
    bias_en_edge = edges;
    if (checking && !(en && bias_ok) && !settling()) fail("bias_en rose with en or bias_ok low");
  end

  always @(posedge tap_en) begin
    tap_en_edge = edges;
    if (checking && bias_en !== 1'b1) fail("tap_en rose before bias_en");
    if (checking && edges - bias_en_edge != N_BIAS)
      fail($sformatf("tap_en rose %0d cycles after bias_en, not the %0d of N_BIAS", edges - bias_en_edge, N_BIAS));
  end

  always @(posedge ready) begin
    ready_edge = edges;
    ready_time = $realtime;
    if (checking && tap_en !== 1'b1) fail("ready rose before tap_en");
    if (checking && edges - tap_en_edge != N_TAP)
      fail($sformatf("ready rose %0d cycles after tap_en, not the %0d of N_TAP", edges - tap_en_edge, N_TAP));
    if (checking && ok_edges < N_BIAS + N_TAP)
      fail($sformatf("ready rose after %0d cycles with en and bias_ok high", ok_edges));
  end

  // Check the levels between edges
  // The check waits GUARD after the falling edge, so that a fall of en or bias_ok on that edge
  // has cleared the outputs first.
  always @(negedge clk) begin
    #(GUARD);
    if (checking && !settling()) begin
      if ((^{bias_en, tap_en, ready}) === 1'bx) fail("an output is X or Z");
      if (ready && !(en && bias_ok)) fail("ready high with en or bias_ok low");
      if (tap_en && !bias_en) fail("tap_en high with bias_en low");
      if (ready && !tap_en) fail("ready high with tap_en low");
    end
  end

  // Check the power-down after a fall
  // Every output must be low OUTPUT_DELAY after the fall, which for the RTL is at once and so
  // before the next rising clock edge, whatever the phase of the fall.
  realtime longest_clear = 0.0;

  task automatic check_fall(input string source);
    realtime start;
    start = $realtime;
    while ({bias_en, tap_en, ready} !== 3'b000 && $realtime - start < OUTPUT_DELAY + GUARD) #(STEP);
    if ($realtime - start > longest_clear) longest_clear = $realtime - start;
    if (ready !== 1'b0) fail($sformatf("ready still high %0.2f ns after %s fell", OUTPUT_DELAY + GUARD, source));
    if (bias_en !== 1'b0 || tap_en !== 1'b0)
      fail($sformatf("an enable still high %0.2f ns after %s fell", OUTPUT_DELAY + GUARD, source));
  endtask

  always @(negedge en) if (checking) fork check_fall("en"); join_none
  always @(negedge bias_ok) if (checking) fork check_fall("bias_ok"); join_none

  // Count pulses shorter than a period
  // After a fall the release takes two edges, so a short low pulse is always a glitch, and a
  // short high pulse is one unless a fall of en, bias_ok or rst_n cut it.
  wire [2:0] outputs = {bias_en, tap_en, ready};
  string output_names[3] = '{"ready", "tap_en", "bias_en"};
  logic [2:0] last_outputs = 3'bxxx;
  realtime output_edges[3] = '{0.0, 0.0, 0.0};
  realtime width;
  string level;

  always @(outputs) begin
    foreach (outputs[k]) begin
      if (outputs[k] !== last_outputs[k]) begin
        width = $realtime - output_edges[k];
        if ((^{outputs[k], last_outputs[k]}) !== 1'bx && width < PERIOD &&
            (outputs[k] || last_fall < output_edges[k] - OUTPUT_DELAY)) begin
          glitches++;
          if (outputs[k]) level = "low";
          else level = "high";
          if (glitches <= PRINTED)
            $display("GLITCH %0.3f ns: %s %s for %0.3f ns", $realtime, output_names[k], level, width);
        end
        last_outputs[k] = outputs[k];
        output_edges[k] = $realtime;
      end
    end
  end

  // Step the stimulus
  task automatic at_phase(input realtime phase);
    @(posedge clk);
    #(phase);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic count_unknown(input string when);
    int count = 0;
    foreach (outputs[k]) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) count++;
    if (count > 0) $display("UNKNOWN %s: bias_en %b tap_en %b ready %b", when, bias_en, tap_en, ready);
    unknown_outputs += count;
  endtask

  task automatic wait_ready(input int limit, input string case_name);
    int waited = 0;
    while (ready !== 1'b1 && waited < limit) begin
      @(negedge clk);
      waited++;
    end
    if (ready !== 1'b1) fail($sformatf("%s: ready did not rise within %0d cycles", case_name, limit));
  endtask

  task automatic ramp_vcc(input real start, input real stop, input realtime duration);
    real fraction;
    for (int step = 0; step <= int'(duration); step++) begin
      fraction = step / duration;
      vcc = start + (stop - start) * fraction + 0.06 * $sin(2.0 * 3.14159265 * step / 40.0);
      #1;
    end
    vcc = stop;
  endtask

  // Count the bias_ok rises during a ramp
  int ok_rises = 0;
  always @(posedge bias_ok) ok_rises++;

  task automatic reset_case(input logic held, input logic released);
    $display("* reset held with every input at %b, released with every input at %b", held, released);
    rst_n = 0;
    {clk, en, bias_ok} = {3{held}};
    #10 count_unknown($sformatf("rst_n low, inputs at %b", held));
    {clk, en, bias_ok} = {3{released}};
    #10 count_unknown($sformatf("rst_n low, inputs at %b", released));
    clk = 0;
    #3.1 rst_n = 1;
    #0.1 count_unknown("rst_n released");
    repeat (3) begin
      #3.2 clk = 1;
      #3.2 clk = 0;
      count_unknown("clocked after release");
    end
  endtask

  // Drop en or bias_ok during a wake
  // The drop comes in the middle of a count or of ready, where no output is due to change.
  string stage_names[3] = '{"bias count", "tap count", "ready"};
  realtime sweep_widths[4] = '{0.5, 2.1, 4.3, 6.3};
  realtime sweep_phases[$];

  task automatic drop(input bit on_en, input int stage, input realtime phase, input realtime width);
    string source;
    int return_edge;
    realtime fall_time;
    source = on_en ? "en" : "bias_ok";

    // Wake to the stage
    at_phase(3.0);
    en = 1;
    case (stage)
      0: @(posedge bias_en);
      1: @(posedge tap_en);
      default: @(posedge ready);
    endcase
    cycles(4);

    // Drop the input
    at_phase(phase);
    fall_time = $realtime;
    if (on_en) en = 0;
    else bias_ok = 0;
    #(width);
    if (on_en) en = 1;
    else bias_ok = 1;
    return_edge = edges;

    // Check the wake after the release
    // A netlist's outputs may fall after a short pulse has ended, so the wait for ready starts
    // once they must be low. A release close to a clock edge may be taken at the next one.
    if (fall_time + OUTPUT_DELAY + GUARD > $realtime) #(fall_time + OUTPUT_DELAY + GUARD - $realtime);
    wait_ready(WAKE_EDGES + 4, $sformatf("wake after %s dropped in the %s", source, stage_names[stage]));
    if (ready_edge - return_edge != WAKE_EDGES && ready_edge - return_edge != WAKE_EDGES + 1)
      fail($sformatf("ready came %0d edges after %s returned in the %s, not %0d or %0d",
                     ready_edge - return_edge, source, stage_names[stage], WAKE_EDGES, WAKE_EDGES + 1));
    cycles(2);
    at_phase(3.0);
    en = 0;
    cycles(3);
  endtask

  realtime en_time;
  string count_name;
  int en_edge;
  realtime phases[4] = '{0.3, 1.7, 3.3, 5.5};

  initial begin
    // Reset with every input at 0 and at 1, released at each
    reset_test = 1;
    #1;
    reset_case(1'b0, 1'b1);
    reset_case(1'b1, 1'b0);
    $display("* reset test: %0d unknown outputs", unknown_outputs);

    // Power up with the reference present and the supply up
    $display("* power-up");
    en = 0;
    bias_ok = 0;
    rst_n = 0;
    reset_test = 0;
    reference = 1;
    vcc = 3.3;
    clock_on = 1;
    #100.1;
    rst_n = 1;
    cycles(4);
    checking = 1;

    // Wake from en at each phase
    foreach (phases[k]) begin
      $display("* wake from en, phase %0.1f ns", phases[k]);
      at_phase(phases[k]);
      en = 1;
      en_time = $realtime;
      en_edge = edges;
      wait_ready(40, "wake from en");
      if (ready_edge - en_edge != WAKE_EDGES)
        fail($sformatf("ready came %0d edges after en, not %0d", ready_edge - en_edge, WAKE_EDGES));
      if (ready_time - en_time > WAKE_MAX + OUTPUT_DELAY)
        fail($sformatf("ready came %0.1f ns after en", ready_time - en_time));
      $display("  ready %0.1f ns after en", ready_time - en_time);
      cycles(5);
      $display("* en falls, phase %0.1f ns", phases[k]);
      at_phase(phases[k]);
      en = 0;
      cycles(5);
    end

    // Lose the reference while running
    foreach (phases[k]) begin
      $display("* reference lost while ready, phase %0.1f ns", phases[k]);
      at_phase(phases[(k + 1) % 4]);
      en = 1;
      wait_ready(40, "wake before the reference loss");
      cycles(3);
      at_phase(phases[k]);
      reference = 0;
      cycles(8);
      if (bias_ok !== 1'b0) fail("the model kept bias_ok high without the reference");
      $display("* reference back");
      at_phase(phases[(k + 2) % 4]);
      reference = 1;
      wait_ready(60, "wake after the reference came back");
      cycles(3);
      at_phase(phases[k]);
      en = 0;
      cycles(5);
    end

    // Lose the reference during each count
    foreach (phases[k]) begin
      count_name = k % 2 ? "tap" : "bias";
      $display("* reference lost during the %s count", count_name);
      at_phase(phases[k]);
      en = 1;
      cycles(k % 2 ? N_BIAS + 8 : 8);
      if (tap_en !== k % 2 || bias_en !== 1'b1) fail($sformatf("the case missed the %s count", count_name));
      at_phase(phases[k]);
      reference = 0;
      cycles(10);
      if (bias_en !== 1'b0 || tap_en !== 1'b0 || ready !== 1'b0) fail("an output high without the reference");
      at_phase(phases[(k + 3) % 4]);
      reference = 1;
      wait_ready(60, "wake after a reference loss in a count");
      cycles(3);
      at_phase(phases[k]);
      en = 0;
      cycles(5);
    end

    // Bring the reference late
    $display("* late reference, 500 ns after en");
    reference = 0;
    cycles(10);
    at_phase(phases[1]);
    en = 1;
    #500;
    if (bias_en !== 1'b0 || ready !== 1'b0) fail("bias_en or ready high before the reference came");
    reference = 1;
    wait_ready(60, "late reference");
    cycles(3);
    at_phase(phases[2]);
    en = 0;
    cycles(5);

    // Pulse en shorter than the wake
    $display("* en pulse shorter than the wake");
    at_phase(phases[0]);
    en = 1;
    cycles(N_BIAS + N_TAP);
    at_phase(phases[3]);
    en = 0;
    cycles(40);
    if (ready !== 1'b0) fail("ready high after a short en pulse");

    // Ramp the supply with ripple
    $display("* supply ramp from 0 to 3.3 V in 4 us, en high");
    en = 0;
    vcc = 0.0;
    cycles(10);
    at_phase(0.1);
    en = 1;
    ok_rises = 0;
    ramp_vcc(0.0, 3.3, 4000.0);
    $display("  bias_ok rose %0d times during the ramp", ok_rises);
    if (ok_rises < 2) fail("the ramp did not make bias_ok fall and rise again");
    wait_ready(60, "supply ramp");
    cycles(5);

    $display("* supply falls from 3.3 to 2.9 V in 2 us while ready");
    ok_rises = 0;
    ramp_vcc(3.3, 2.9, 2000.0);
    $display("  bias_ok rose %0d times during the fall", ok_rises);
    if (ok_rises < 1) fail("the supply's fall did not make bias_ok fall and rise again");
    cycles(5);
    if (ready !== 1'b0) fail("ready high below the supply detector's trip");

    $display("* supply back to 3.3 V");
    ramp_vcc(2.9, 3.3, 1000.0);
    wait_ready(60, "supply back");
    cycles(3);
    at_phase(phases[0]);
    en = 0;
    cycles(10);

    // Sweep drops of en and bias_ok across one period, the edge and 1 ps either side included
    sweep_phases = '{0.0, 0.001};
    for (int step = 1; step < 32; step++) sweep_phases.push_back(0.2 * step);
    sweep_phases.push_back(PERIOD - 0.001);
    $display("* drops of en and bias_ok at %0d phases, held for 3 periods or as pulses of %0.1f to %0.1f ns",
             sweep_phases.size(), sweep_widths[0], sweep_widths[3]);
    foreach (sweep_phases[p]) begin
      for (int stage = 0; stage < 3; stage++) begin
        for (int on_en = 0; on_en < 2; on_en++) begin
          drop(on_en, stage, sweep_phases[p], 3 * PERIOD);
          foreach (sweep_widths[w]) drop(on_en, stage, sweep_phases[p], sweep_widths[w]);
        end
      end
      $display("  phase %0.3f ns done, %0d failures and %0d glitches so far", sweep_phases[p], failures, glitches);
    end

    checking = 0;
    #(4 * PERIOD);
    $display("* longest delay from a fall to every output low: %0.3f ns", longest_clear);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("glitches = %0d", glitches);
    $display("sequencer bench done");
    $finish;
  end

  // Stop a stuck bench
  initial begin
    #1000000;
    $display("sequencer bench timed out");
    $fatal(1);
  end

endmodule
