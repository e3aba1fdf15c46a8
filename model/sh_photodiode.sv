`timescale 1ns/1ps

// The benches' photodiode sources (benches/lib/photodiode.spice) as the charge drawn from each diode node
// since time zero: charge packets as 2 ns trapezoids, and laser shots of an excitation pulse, a drift decay
// out of PDA and a common-mode diffusion tail out of both nodes. Times in ns, currents in A, charges in C.
// The charge is exact at every update, so the model's steps lose none of it.
module sh_photodiode #(
  parameter int  EVENTS = 64,
  parameter real TAU_CM = 9.0,
  parameter real STEP_NS = 0.02
) (
  output real q_a,
  output real q_b
);

  localparam int PACKET = 0, SHOT = 1;

  int  count = 0;
  int  kind  [EVENTS];
  bit  on_b  [EVENTS];
  real start [EVENTS];
  real charge[EVENTS];
  real drift [EVENTS];
  real tau   [EVENTS];

  task automatic packet(input real t0, input real q, input bit into_b = 1'b0);
    if (count == EVENTS) $fatal(1, "sh_photodiode: more than %0d events", EVENTS);
    kind[count]   = PACKET;
    start[count]  = t0;
    charge[count] = q;
    on_b[count]   = into_b;
    count++;
  endtask

  task automatic shot(input real t0, input real i_fl, input real tau_fl, input real q_exc);
    if (count == EVENTS) $fatal(1, "sh_photodiode: more than %0d events", EVENTS);
    kind[count]   = SHOT;
    start[count]  = t0;
    drift[count]  = i_fl;
    tau[count]    = tau_fl;
    charge[count] = q_exc;
    on_b[count]   = 1'b0;
    count++;
  endtask

  // charge of a trapezoid from t1 to t4 at level between t2 and t3, delivered up to t
  function automatic real trapezoid_charge(real t, real t1, real t2, real t3, real t4, real level);
    real q;
    if (t <= t1) return 0.0;
    q = level * 0.5e-9 * (t2 - t1);
    if (t < t2) return level * 0.5e-9 * (t - t1) * (t - t1) / (t2 - t1);
    if (t < t3) return q + level * 1e-9 * (t - t2);
    q = q + level * 1e-9 * (t3 - t2);
    if (t < t4) return q + level * 1e-9 * ((t - t3) - 0.5 * (t - t3) * (t - t3) / (t4 - t3));
    return q + level * 0.5e-9 * (t4 - t3);
  endfunction

  // integral of 1 - exp(-s/tau) from 0 to s, in seconds
  function automatic real rise_integral(real s, real tau);
    return 1e-9 * (s - tau * (1.0 - $exp(-s / tau)));
  endfunction

  // charge of ngspice's exp(0 I t0 20p t0+60p tau) source up to t
  function automatic real exp_charge(real t, real t0, real level, real tau_fall);
    real q;
    if (t <= t0) return 0.0;
    q = level * rise_integral(t - t0, 0.02);
    if (t > t0 + 0.06)
      q = q - level * rise_integral(t - t0 - 0.06, tau_fall);
    return q;
  endfunction

  function automatic real charge_of(int i, real t, bit node_b);
    real q, tail, diffusion;
    if (kind[i] == PACKET)
      return (on_b[i] == node_b)
        ? trapezoid_charge(t, start[i], start[i] + 0.1, start[i] + 2.0, start[i] + 2.1, charge[i] / 2.0e-9) : 0.0;
    // diffusion tail, the drift convolved with exp(-t/TAU_CM)/TAU_CM. A lifetime equal to TAU_CM is moved
    // by 1 ps to avoid dividing by zero, which changes the charge by less than 1e-4.
    diffusion = ($abs(tau[i] - TAU_CM) < 0.001) ? TAU_CM + 0.001 : TAU_CM;
    tail = drift[i] * tau[i] / (2.0 * (tau[i] - diffusion));
    q = exp_charge(t, start[i], tail, tau[i]) - exp_charge(t, start[i], tail, diffusion);
    if (!node_b)
      q = q + exp_charge(t, start[i], drift[i], tau[i])
            + trapezoid_charge(t, start[i], start[i] + 0.1, start[i] + 0.4, start[i] + 0.5, charge[i] / 0.4e-9);
    return q;
  endfunction

  // an event older than this has delivered all but exp(-20) of its charge, which then moves into the base
  localparam real SPAN = 400.0;

  real base_a = 0.0;
  real base_b = 0.0;

  // updated 1 ps ahead of the model's steps, so that each step reads the charge of its own time
  always begin
    real t, a, b;
    int  i;
    #(STEP_NS - 0.001);
    t = $realtime;
    i = 0;
    while (i < count) begin
      if (t >= start[i] + SPAN) begin
        base_a += charge_of(i, start[i] + SPAN, 1'b0);
        base_b += charge_of(i, start[i] + SPAN, 1'b1);
        count--;
        kind[i]   = kind[count];
        on_b[i]   = on_b[count];
        start[i]  = start[count];
        charge[i] = charge[count];
        drift[i]  = drift[count];
        tau[i]    = tau[count];
      end else begin
        i++;
      end
    end

    a = base_a;
    b = base_b;
    for (i = 0; i < count; i++) begin
      a += charge_of(i, t, 1'b0);
      b += charge_of(i, t, 1'b1);
    end
    q_a = a;
    q_b = b;
    #0.001;
  end

  initial begin
    q_a = 0.0;
    q_b = 0.0;
  end

endmodule
