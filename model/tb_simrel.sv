`timescale 1ns/1fs

// Self-checking testbench of the SIMREL model; ends in $fatal when a check fails.
module tb_simrel;

  `include `SIMREL_PARAMS

  localparam real TOLERANCE_PCT = 0.05;

  reg  [7:0] code = 8'd0;
  reg        en = 1'b0;
  wire       phi1, phi2;

  simrel dut (
    .b7(code[7]), .b6(code[6]), .b5(code[5]), .b4(code[4]),
    .b3(code[3]), .b2(code[2]), .b1(code[1]), .b0(code[0]),
    .en(en), .phi1(phi1), .phi2(phi2)
  );

  integer failures = 0;
  integer edges = 0;
  integer overlaps = 0;
  integer order_errors = 0;
  reg     phi2_next = 1'b0;
  real    phi1_fall = -1.0, phi2_fall = -1.0;
  real    min_gap = 1.0;

  function real now;
    now = $realtime / 1s;
  endfunction

  function real dac_current(input [7:0] n);
    dac_current = I_CODE0 + n[0] * I_BIT0 + n[1] * I_BIT1 + n[2] * I_BIT2 + n[3] * I_BIT3
                          + n[4] * I_BIT4 + n[5] * I_BIT5 + n[6] * I_BIT6 + n[7] * I_BIT7;
  endfunction

  // Settled frequency. The summing node's leakage shifts the settled peak by
  // I_LEAK_SUM T/2 / (G_EFF C_I), which is negligible at pA but kept so that any parameter file checks.
  function real expected_freq(input [7:0] n);
    real i_eff, v_peak;
    i_eff = dac_current(n) - I_LEAK_RAMP;
    v_peak = (VREF + V_OS) / (1.0 + I_LEAK_SUM * C_T / (G_EFF * C_I * i_eff));
    expected_freq = i_eff / (2.0 * C_T * v_peak);
  endfunction

  // phase watch
  always @(phi1 or phi2) begin
    edges = edges + 1;
    if (phi1 === 1'b1 && phi2 === 1'b1)
      overlaps = overlaps + 1;
  end

  always @(negedge phi1) phi1_fall = now();
  always @(negedge phi2) phi2_fall = now();

  always @(posedge phi1) begin
    if (phi2_next) order_errors = order_errors + 1;
    if (now() - phi2_fall < min_gap) min_gap = now() - phi2_fall;
    phi2_next = 1'b1;
  end

  always @(posedge phi2) begin
    if (!phi2_next) order_errors = order_errors + 1;
    if (now() - phi1_fall < min_gap) min_gap = now() - phi1_fall;
    phi2_next = 1'b0;
  end

  task start(input [7:0] n);
    en = 1'b0;
    #1us;
    code = n;
    phi2_next = 1'b0;
    en = 1'b1;
  endtask

  task report(input string name, input reg pass, input string numbers);
    $display("%s %s: %s", pass ? "PASS" : "FAIL", name, numbers);
    if (!pass) failures = failures + 1;
  endtask

  // frequency after settling
  task check_freq(input [7:0] n);
    real t_first, freq, expected, error_pct;
    start(n);
    repeat (21) @(posedge phi2);
    t_first = now();
    repeat (10) @(posedge phi2);
    freq = 10.0 / (now() - t_first);
    expected = expected_freq(n);
    error_pct = 100.0 * (freq - expected) / expected;
    report($sformatf("frequency at code %0d", n), error_pct < TOLERANCE_PCT && error_pct > -TOLERANCE_PCT,
           $sformatf("f_hz %.9e expected %.9e error %.5f %%", freq, expected, error_pct));
  endtask

  // en falling at a given delay after phi1 falls (inside the dead time) or rises (in the ramp)
  task check_stop(input string name, input reg in_dead_time, input real delay);
    integer edges_after;
    reg low_at_once;
    start(8'd254);
    repeat (5) @(posedge phi2);
    if (in_dead_time) @(negedge phi1); else @(posedge phi1);
    #(delay * 1s);
    en = 1'b0;
    #1ns;
    low_at_once = phi1 === 1'b0 && phi2 === 1'b0;
    edges_after = edges;
    #20us;
    edges_after = edges - edges_after;
    report($sformatf("en low stops it, %s", name), low_at_once && edges_after == 0,
           $sformatf("phases low 1 ns after en fell: %0d, edges in the next 20 us: %0d",
                     low_at_once, edges_after));
  endtask

  // no current: phi1 stays high
  task check_code0;
    integer edges_before;
    start(8'd0);
    #1ns;
    edges_before = edges;
    #200us;
    report("code 0 holds phi1", phi1 === 1'b1 && phi2 === 1'b0 && edges == edges_before,
           $sformatf("phi1 %b phi2 %b, edges in 200 us: %0d", phi1, phi2, edges - edges_before));
  endtask

  initial begin
    check_freq(8'd40);
    check_freq(8'd128);
    check_freq(8'd254);
    check_stop("mid-ramp", 1'b0, 1e-6);
    check_stop("in dead time", 1'b1, 0.5 * T_DEAD);
    check_code0;
    report("phases never overlap and alternate",
           overlaps == 0 && order_errors == 0 && min_gap > 0.999 * T_DEAD,
           $sformatf("overlaps %0d, out of order %0d, shortest gap %.3e s (T_DEAD %.3e s)",
                     overlaps, order_errors, min_gap, T_DEAD));

    if (failures > 0)
      $fatal(1, "tb_simrel: %0d check(s) failed", failures);
    $display("tb_simrel: all checks passed");
    $finish(0);
  end

  // Stop a model that has hung rather than wait forever.
  initial begin
    #1s;
    $fatal(1, "FAIL tb_simrel: watchdog, no result after 1 s of model time");
  end

endmodule
