// Behavioural model of the similarity cell, with the cell's ports:
// Io = Ix g (1 - m^2 tanh^2(kappa (Vin - Vc) / 2VT)), clipped at zero, m = Ib/Ix.
// Compile with openvaf (make model) and load the .osdi with pre_osdi in ngspice.

`include "disciplines.vams"
`include "constants.vams"
`include "similarity_params.vams"

module similarity(VDD, VSS, INP, INN, IB, IX, IOUT);
  inout VDD, VSS, INP, INN, IB, IX, IOUT;
  electrical VDD, VSS, INP, INN, IB, IX, IOUT;

  // calibrated on the extracted cell at tt, 27 C, 1.2 V (similarity_params.vams)
  parameter real kappa = `SIMILARITY_KAPPA from (0:1];
  // 1 moves kappa with temperature as the extracted cell's did from -40 C to 85 C
  parameter integer kappa_at_temp = 0 from [0:1];
  parameter real gain = `SIMILARITY_GAIN from (0:inf);
  parameter real vc = `SIMILARITY_VC;

  // IB and IX as diodes, V = n VT ln(I / Is), from the cell's operating points
  parameter real ib_is = `SIMILARITY_IB_IS from (0:inf);
  parameter real ib_n = `SIMILARITY_IB_N from (0:inf);
  parameter real ix_is = `SIMILARITY_IX_IS from (0:inf);
  parameter real ix_n = `SIMILARITY_IX_N from (0:inf);

  // supply current from VDD, a Ib + b Ix + c, from the cell's operating points
  parameter real supply_ib = `SIMILARITY_SUPPLY_IB;
  parameter real supply_ix = `SIMILARITY_SUPPLY_IX;
  parameter real supply_0 = `SIMILARITY_SUPPLY_0;

  // IOUT sinks Io down to about 0.2 V and lets go towards 0 V
  parameter real vout_knee = 0.04 from (0:inf);

  real vt, kappa_t, ib, ix, m, split, io;

  analog begin
    vt = `P_K * $temperature / `P_Q;
    kappa_t = kappa;
    if (kappa_at_temp)
      kappa_t = kappa * (1 + `SIMILARITY_KAPPA_TC * ($temperature - 300.15));

    // input currents
    ib = ib_is * (limexp(V(IB, VSS) / (ib_n * vt)) - 1);
    ix = ix_is * (limexp(V(IX, VSS) / (ix_n * vt)) - 1);
    I(IB, VSS) <+ ib;
    I(IX, VSS) <+ ix;

    // output
    m = ib / max(ix, 1e-18);
    split = m * tanh(kappa_t * (V(INP, INN) - vc) / (2 * vt));
    io = max(gain * ix * (1 - split * split), 0);
    I(IOUT, VSS) <+ io * (1 - exp(-max(V(IOUT, VSS), 0) / vout_knee));

    // supply
    I(VDD, VSS) <+ supply_ib * ib + supply_ix * ix + supply_0;
  end
endmodule
