`timescale 1ns/1fs

// Frequency of the SIMREL model at each code from +first to +last, one "code N f_hz X" line each: the
// mean of +mean whole periods of phi2 from its rising edge number +skip + 1 after en (20 and 10 unless
// given), the edges that benches/model.py measures on the transistors.
module tb_codes;

  `include `SIMREL_PARAMS

  localparam real    LIMIT_PERIODS = 40.0;

  reg  [7:0] code = 8'd0;
  reg        en = 1'b0;
  wire       phi1, phi2;

  simrel dut (
    .b7(code[7]), .b6(code[6]), .b5(code[5]), .b4(code[4]),
    .b3(code[3]), .b2(code[2]), .b1(code[1]), .b0(code[0]),
    .en(en), .phi1(phi1), .phi2(phi2)
  );

  integer first, last, skip, mean, n, k;
  real    i_eff, limit, t_first, freq;
  reg     seen;

  function real now;
    now = $realtime / 1s;
  endfunction

  function real dac_current(input [7:0] value);
    dac_current = I_CODE0 + value[0] * I_BIT0 + value[1] * I_BIT1 + value[2] * I_BIT2
                + value[3] * I_BIT3 + value[4] * I_BIT4 + value[5] * I_BIT5
                + value[6] * I_BIT6 + value[7] * I_BIT7;
  endfunction

  // The limit is model time, so a code that never oscillates costs no wall-clock time.
  task wait_phi2(input real timeout);
    seen = 1'b0;
    fork
      begin
        @(posedge phi2);
        seen = 1'b1;
      end
      #(timeout * 1s);
    join_any
    disable fork;
  endtask

  initial begin
    if (!$value$plusargs("first=%d", first)) first = 0;
    if (!$value$plusargs("last=%d", last)) last = 255;
    if (!$value$plusargs("skip=%d", skip)) skip = 20;
    if (!$value$plusargs("mean=%d", mean)) mean = 10;
    if (skip < 0 || mean < 1) $fatal(1, "tb_codes: +skip must be 0 or more and +mean 1 or more");

    for (n = first; n <= last; n = n + 1) begin
      en = 1'b0;
      code = n;
      #1us;
      i_eff = dac_current(code) - I_LEAK_RAMP;
      freq = 0.0;

      if (i_eff > 0.0) begin
        limit = LIMIT_PERIODS * 2.0 * C_T * VREF / i_eff;
        en = 1'b1;
        seen = 1'b1;
        for (k = 0; k <= skip && seen; k = k + 1)
          wait_phi2(limit);
        t_first = now();
        for (k = 0; k < mean && seen; k = k + 1)
          wait_phi2(limit);
        if (seen)
          freq = mean / (now() - t_first);
      end

      if (freq > 0.0)
        $display("code %0d f_hz %.9e", n, freq);
      else
        $display("code %0d f_hz 0", n);
    end

    en = 1'b0;
    $finish(0);
  end

endmodule
