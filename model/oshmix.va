`include "disciplines.vams"
`include "constants.vams"

module oshmix_model(vdd, vss, rf_p, rf_n, lo_p, lo_n, tank_p, tank_n, if_p, if_n, iref, mode_gm, mode_quad);
  inout vdd, vss, rf_p, rf_n, lo_p, lo_n, tank_p, tank_n, if_p, if_n, iref, mode_gm, mode_quad;
  electrical vdd, vss, rf_p, rf_n, lo_p, lo_n, tank_p, tank_n, if_p, if_n, iref, mode_gm, mode_quad;
  electrical ifc_p, ifc_n;

  // LOW-POWER MODE
  parameter real a1_lp = 20e-3 from (0:inf);           // A/V, RF transconductance
  parameter real a3_lp = 0.0;                          // A/V^3, third-order term
  parameter real knee_lp = 0.1 from (0:inf);           // V, LO commutation knee
  parameter real cin_lp = 200e-15 from [0:inf);        // F, each RF pin to vss
  parameter real clo_lp = 100e-15 from [0:inf);        // F, each LO pin to vss
  parameter real vcm_lp = 0.6;                         // V, IF output common mode
  parameter real itank_lp = 3.0e-3 from [0:inf);       // A, each tank pin
  parameter real idd_lp = 4.0e-3 from [0:inf);         // A, vdd pin

  // HIGH-LINEARITY MODE
  parameter real a1_hl = 20e-3 from (0:inf);           // A/V
  parameter real a3_hl = 0.0;                          // A/V^3
  parameter real knee_hl = 0.1 from (0:inf);           // V
  parameter real cin_hl = 200e-15 from [0:inf);        // F
  parameter real clo_hl = 100e-15 from [0:inf);        // F
  parameter real vcm_hl = 0.6;                         // V
  parameter real itank_hl = 3.5e-3 from [0:inf);       // A
  parameter real idd_hl = 5.0e-3 from [0:inf);         // A

  // SHARED
  parameter real rload = 1.3e3 from (0:inf);           // ohm, IF load each side
  parameter real fpole = 250e6 from (0:inf);           // Hz, IF pole at the load
  parameter real rout = 30.0 from (0:inf);             // ohm, follower output each side
  parameter real riref = 13e3 from (0:inf);            // ohm, iref pin to vss
  parameter real mode_width = 0.05 from (0:inf);       // V, width of the mode-pin threshold
  parameter real gm_step = 1.0 from (0:inf);           // pair transconductance, HL over LP

  real gm_hl, quad_hl;
  real a1, a3, knee, cin, clo, vcm, itank, idd, cload;
  real vrf, vpeak, irf, iif;

  analog begin
    // MODE SELECTION
    // Smooth thresholds at half the supply keep the model continuous. mode_gm sets the pair
    // current and mode_quad the currents downstream of it, so each term follows its pin.
    gm_hl = 0.5 * (1.0 + tanh((V(mode_gm, vss) - 0.5 * V(vdd, vss)) / mode_width));
    quad_hl = 0.5 * (1.0 + tanh((V(mode_quad, vss) - 0.5 * V(vdd, vss)) / mode_width));

    // TRANSCONDUCTANCE BLEND
    // a1 is the pair's transconductance times the gain of the quad, load and follower path, so
    // mode_gm takes gm_step of its LP-to-HL ratio and mode_quad the rest. The path scales the
    // cubic term as well, so a3 / a1 belongs to the pair.
    a1 = a1_lp * pow(gm_step, gm_hl) * pow(a1_hl / (a1_lp * gm_step), quad_hl);
    a3 = a1 * (a3_lp / a1_lp + gm_hl * (a3_hl / a1_hl - a3_lp / a1_lp));

    // COMMUTATION, PINS AND SUPPLY
    cin = cin_lp + gm_hl * (cin_hl - cin_lp);
    itank = itank_lp + gm_hl * (itank_hl - itank_lp);
    knee = knee_lp + quad_hl * (knee_hl - knee_lp);
    clo = clo_lp + quad_hl * (clo_hl - clo_lp);
    vcm = vcm_lp + quad_hl * (vcm_hl - vcm_lp);
    idd = idd_lp + quad_hl * (idd_hl - idd_lp);
    cload = 1.0 / (2.0 * `M_PI * rload * fpole);

    // INPUTS
    I(rf_p, vss) <+ cin * ddt(V(rf_p, vss));
    I(rf_n, vss) <+ cin * ddt(V(rf_n, vss));
    I(lo_p, vss) <+ clo * ddt(V(lo_p, vss));
    I(lo_n, vss) <+ clo * ddt(V(lo_n, vss));

    // TRANSCONDUCTANCE AND COMMUTATION
    // Past the cubic's peak the current holds its peak value, so the model saturates
    // instead of folding back. Value and slope are continuous there.
    vrf = V(rf_p, rf_n);
    irf = a1 * vrf - a3 * vrf * vrf * vrf;
    if (a3 > 0) begin
      vpeak = sqrt(a1 / (3.0 * a3));
      if (abs(vrf) > vpeak)
        irf = (vrf > 0 ? 1.0 : -1.0) * 2.0 / 3.0 * a1 * vpeak;
    end
    iif = irf * tanh(V(lo_p, lo_n) / knee);

    // IF LOAD AND POLE
    I(ifc_p, vss) <+ V(ifc_p, vss) / rload + cload * ddt(V(ifc_p, vss)) - 0.5 * iif;
    I(ifc_n, vss) <+ V(ifc_n, vss) / rload + cload * ddt(V(ifc_n, vss)) + 0.5 * iif;

    // FOLLOWERS
    I(if_p, vss) <+ (V(if_p, vss) - vcm - V(ifc_p, vss)) / rout;
    I(if_n, vss) <+ (V(if_n, vss) - vcm - V(ifc_n, vss)) / rout;

    // SUPPLY AND BIAS
    I(vdd, vss) <+ idd;
    I(tank_p, vss) <+ itank;
    I(tank_n, vss) <+ itank;
    I(iref, vss) <+ V(iref, vss) / riref;
  end
endmodule
