`timescale 1ns/1fs

// Real-number model of SIMREL, the relaxation oscillator with f = N x 0.52 kHz. Two timing caps take
// turns charging from the DAC current, and each ramp's crossing of vth flips the latch T_CMP later and
// steers the current into the other cap after a further T_DEAD. At every flip but the first after en the
// integrator moves vth by -G_EFF times the held peak's error, so the loop settles with the held peak at
// VREF + V_OS and the period at 2 C_T (VREF + V_OS) / I_EFF whatever T_CMP is.
module simrel (
  input  b7, b6, b5, b4, b3, b2, b1, b0,
  input  en,
  output phi1,
  output phi2
);

  `include `SIMREL_PARAMS

  real i_dac, i_eff;
  real v_ramp, v_held, vth;
  real t_mark, t_start, t_half;
  reg  q, sel, first, crossed;
  event new_current;

  // phases as in the latch
  assign phi1 = en & q & sel;
  assign phi2 = en & !q & !sel;

  function real now;
    now = $realtime / 1s;
  endfunction

  // Bring the running cap up to date at the present current. The leakage is taken as constant, so
  // the ramp is clamped at 0 V when the leakage exceeds the DAC current.
  task charge;
    if (en === 1'b1) begin
      v_ramp = v_ramp + i_eff * (now() - t_mark) / C_T;
      if (v_ramp < 0.0) v_ramp = 0.0;
    end
    t_mark = now();
  endtask

  task start_ramp;
    v_ramp  = 0.0;
    t_mark  = now();
    t_start = t_mark;
  endtask

  task update_current;
    i_dac = I_CODE0 + b0 * I_BIT0 + b1 * I_BIT1 + b2 * I_BIT2 + b3 * I_BIT3
                    + b4 * I_BIT4 + b5 * I_BIT5 + b6 * I_BIT6 + b7 * I_BIT7;
    i_eff = i_dac - I_LEAK_RAMP;
  endtask

  initial begin
    q = 1'b1;
    sel = 1'b0;
    first = 1'b1;
    vth = VTH_EN;
    v_held = 0.0;
    start_ramp;
    update_current;
  end

  // DAC
  always @(b7 or b6 or b5 or b4 or b3 or b2 or b1 or b0) begin
    charge;
    update_current;
    -> new_current;
  end

  always @(negedge en) begin
    disable run;
    q = 1'b1;
    sel = 1'b0;
    v_held = 0.0;
    start_ramp;
  end

  always @(posedge en) begin : run
    update_current;
    vth = VTH_EN;
    first = 1'b1;
    q = 1'b1;
    sel = 1'b1;
    start_ramp;

    forever begin
      // ramp up to vth
      // A code change restarts the wait from the ramp's present level. With no charging current the
      // wait is for the next code change only, so code 0 holds the present phase high.
      crossed = 1'b0;
      while (!crossed) begin
        if (v_ramp >= vth)
          crossed = 1'b1;
        else if (i_eff > 0.0)
          fork
            begin
              #((vth - v_ramp) * C_T / i_eff * 1s);
              crossed = 1'b1;
            end
            @(new_current);
          join_any
        else
          @(new_current);
        disable fork;
        charge;
      end

      // comparator delay, latch flips
      #(T_CMP * 1s);
      q = !q;

      // dead time, then steer into the other cap
      // The flip's update is applied here, once the stopped cap's peak is final. The circuit makes it
      // in the T_s window after the flip, which also ends well before the next crossing.
      #(T_DEAD * 1s);
      charge;
      v_held = v_ramp;
      t_half = now() - t_start;
      if (!first)
        vth = vth - G_EFF * (v_held - VREF - V_OS);
      vth = vth - I_LEAK_SUM * t_half / C_I;
      first = 1'b0;
      sel = q;
      start_ramp;
    end
  end

endmodule
