// hauvra_cal for ngspice's d_cosim with Icarus (simulation="ivlng"); benches/hauvra_cal_cosim.spice
// instantiates it.
//
// How ivlng matches ports: the inputs in declaration order make the instance's input list, the outputs in
// declaration order its output list, and each port's bits go MSB first. The shim keeps each port in one
// 32-bit word, so no port may be wider than 32 bits: a wider one is garbled, and a change in its upper bits
// hangs the simulation. Hence one 9-bit input, and the 107 outputs as a 9-bit status port and one 14-bit
// port for each comparator's trims. Read in that order, the bracket lists follow the subcircuit's ports:
//
//   din    = {clk, rst_n, q[0], q[1], ..., q[6]}
//   status = {cal, done, sat[0], sat[1], ..., sat[6]}
//   trimI  = {dp[I], dn[I], hp[I], hn[I]}            (dp and dn MSB first)
//
// No delay here: d_cosim schedules each output change at the Icarus event time plus its own `delay`
// parameter, which the subcircuit sets, so a #delay here would add to that one.

`timescale 1ps/1ps

module hauvra_cal_cosim (
  input  wire [8:0]  din,
  output wire [8:0]  status,
  output wire [13:0] trim0,
  output wire [13:0] trim1,
  output wire [13:0] trim2,
  output wire [13:0] trim3,
  output wire [13:0] trim4,
  output wire [13:0] trim5,
  output wire [13:0] trim6
);

  wire            clk   = din[8];
  wire            rst_n = din[7];
  wire [6:0]      q;
  wire            cal, done;
  wire [6:0]      sat;
  wire [6:0][5:0] dp, dn;
  wire [6:0]      hp, hn;

  hauvra_cal u_cal (.clk(clk), .rst_n(rst_n), .q(q), .cal(cal), .done(done), .sat(sat), .dp(dp), .dn(dn),
                 .hp(hp), .hn(hn));

  assign status[8] = cal;
  assign status[7] = done;
  for (genvar i = 0; i < 7; i++) begin : g_bits
    assign q[i]          = din[6 - i];
    assign status[6 - i] = sat[i];
  end

  assign trim0 = {dp[0], dn[0], hp[0], hn[0]};
  assign trim1 = {dp[1], dn[1], hp[1], hn[1]};
  assign trim2 = {dp[2], dn[2], hp[2], hn[2]};
  assign trim3 = {dp[3], dn[3], hp[3], hn[3]};
  assign trim4 = {dp[4], dn[4], hp[4], hn[4]};
  assign trim5 = {dp[5], dn[5], hp[5], hn[5]};
  assign trim6 = {dp[6], dn[6], hp[6], hn[6]};

endmodule
