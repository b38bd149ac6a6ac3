`timescale 1ps/1fs
// gainstage: real-number model of the stage (architecture.md section 7). Differential
// volts; time in seconds in the parameters.
//
//   p1:  vout = 0, vin sampled at the fall of phi1 (vs)
//   p2:  from the rise of phi2 plus td, at a fixed step h:
//          e    = beta (2 vs - vo)
//          v1'  = w_p1 (A1 e - v1)
//          vo'  = clamp(w_p2 (Af e + A2 v1 - vo), -sr_neg, +sr_pos)
//        with v1 = vo = 0 at each rise of phi2 (S5 and S6 reset in p1)
//
// Parameters from the file named by +params=FILE, one a line, "name value source...":
// a0, fp1 (Hz), fp2 (Hz), fz (Hz), beta, sr_pos, sr_neg (V/s), td (s); each exactly once,
// anything else fails. +step_ps=H sets h (default 5 ps, at most 10 ps).
// From A0 = A1 A2 + Af and w_z = w_p1 (1 + A1 A2 / Af): Af = A0 w_p1 / w_z. Only the
// product A1 A2 is seen outside (v1 is not observed), so v1 is kept at the output's
// scale: A2 = 1. A negative fp1 is a right-half-plane pole (with A0 < 0): the return
// ratio of the extracted core's held loop has that form below 100 kHz.

module gainstage (
    input  wire phi1,
    input  wire phi2,
    input  real vin,
    output real vout
);
  localparam real PI = 3.141592653589793;

  real a0, fp1, fp2, fz, beta, sr_pos, sr_neg, td;
  real h;
  real w1, w2, wz, af, a1, a2;
  real vs, v1, vo;

  initial begin
    vout = 0.0;
    vs = 0.0;
    v1 = 0.0;
    vo = 0.0;
    read_params();
    w1 = 2.0 * PI * fp1;
    w2 = 2.0 * PI * fp2;
    wz = 2.0 * PI * fz;
    af = a0 * w1 / wz;
    a2 = 1.0;
    a1 = (a0 - af) / a2;
    if (!(af > 0.0))
      $fatal(1, "gainstage model: Af %g from a0, fp1 and fz: the feedforward must add", af);
    $display("gainstage model: Af %g, A1 A2 %g, step %g ps", af, a1 * a2, h * 1e12);
  end

  // ---- p1: output held at zero; the input sampled when phi1 falls ----
  always @(negedge phi1) vs = vin;

  // ---- p2: two states from the edge plus td ----
  always @(posedge phi2) begin : amplify
    v1 = 0.0;
    vo = 0.0;
    vout = 0.0;
    #(td * 1e12);
    forever begin
      #(h * 1e12);
      rk4();
      vout = vo;
    end
  end

  always @(negedge phi2) begin
    disable amplify;
    v1 = 0.0;
    vo = 0.0;
    vout = 0.0;
  end

  function automatic real d_v1(input real x1, input real xo);
    real e;
    e = beta * (2.0 * vs - xo);
    return w1 * (a1 * e - x1);
  endfunction

  function automatic real d_vo(input real x1, input real xo);
    real e, r;
    e = beta * (2.0 * vs - xo);
    r = w2 * (af * e + a2 * x1 - xo);
    if (r > sr_pos) r = sr_pos;
    if (r < -sr_neg) r = -sr_neg;
    return r;
  endfunction

  // one step of h, fourth-order Runge-Kutta
  task automatic rk4;
    real k1a, k1b, k2a, k2b, k3a, k3b, k4a, k4b;
    k1a = d_v1(v1, vo);
    k1b = d_vo(v1, vo);
    k2a = d_v1(v1 + 0.5 * h * k1a, vo + 0.5 * h * k1b);
    k2b = d_vo(v1 + 0.5 * h * k1a, vo + 0.5 * h * k1b);
    k3a = d_v1(v1 + 0.5 * h * k2a, vo + 0.5 * h * k2b);
    k3b = d_vo(v1 + 0.5 * h * k2a, vo + 0.5 * h * k2b);
    k4a = d_v1(v1 + h * k3a, vo + h * k3b);
    k4b = d_vo(v1 + h * k3a, vo + h * k3b);
    v1 = v1 + h / 6.0 * (k1a + 2.0 * k2a + 2.0 * k3a + k4a);
    vo = vo + h / 6.0 * (k1b + 2.0 * k2b + 2.0 * k3b + k4b);
  endtask

  // ---- parameter file ----
  task automatic read_params;
    string path, line, name, val, junk, source;
    integer fd, n, i, lineno;
    real x;
    integer k;
    reg [7:0] seen;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "gainstage model: no parameter file (+params=FILE)");
    if (!$value$plusargs("step_ps=%f", x)) x = 5.0;
    if (!(x > 0.0 && x <= 10.0))
      $fatal(1, "gainstage model: step %g ps, not in (0, 10]", x);
    h = x * 1e-12;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "gainstage model: cannot open %s", path);
    lineno = 0;
    seen = 8'b0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n == 0) break;
      lineno = lineno + 1;
      name = "";
      n = $sscanf(line, "%s %s", name, val);
      if (n <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (n != 2)
        $fatal(1, "gainstage model: %s line %0d: no value: %s", path, lineno, line);
      if ($sscanf(val, "%f%s", x, junk) != 1)
        $fatal(1, "gainstage model: %s line %0d: not a number: %s", path, lineno, val);
      k = index_of(name);
      if (k < 0)
        $fatal(1, "gainstage model: %s line %0d: unknown parameter %s", path, lineno, name);
      if (seen[k])
        $fatal(1, "gainstage model: %s line %0d: %s given twice", path, lineno, name);
      seen[k] = 1'b1;
      // what follows the value: the bench that gave it
      source = "";
      for (i = line.len() - val.len(); i >= 0; i = i - 1)
        if (line.substr(i, i + val.len() - 1) == val) begin
          source = line.substr(i + val.len(), line.len() - 1);
          break;
        end
      case (k)
        0: a0 = x;
        1: fp1 = x;
        2: fp2 = x;
        3: fz = x;
        4: beta = x;
        5: sr_pos = x;
        6: sr_neg = x;
        7: td = x;
      endcase
      $write("gainstage model: %s %g,%s", name, x, source);
      if (source.len() == 0 || source.substr(source.len() - 1, source.len() - 1) != "\n")
        $write("\n");
    end
    $fclose(fd);
    for (k = 0; k < 8; k = k + 1)
      if (!seen[k]) $fatal(1, "gainstage model: %s has no %s", path, name_of(k));
    if (!(a0 != 0.0 && fp1 != 0.0 && fz > 0.0 && fp2 > 0.0))
      $fatal(1, "gainstage model: a0 and fp1 must not be zero, fz and fp2 must be positive");
    if (!(beta > 0.0 && beta <= 1.0))
      $fatal(1, "gainstage model: beta %g not in (0, 1]", beta);
    if (!(sr_pos > 0.0 && sr_neg > 0.0))
      $fatal(1, "gainstage model: slew rates must be positive (sr_pos %g, sr_neg %g)", sr_pos, sr_neg);
    if (!(td >= 0.0 && td < 1e-8))
      $fatal(1, "gainstage model: td %g s not in [0, 10 ns)", td);
  endtask

  function automatic string name_of(input integer k);
    case (k)
      0: return "a0";
      1: return "fp1";
      2: return "fp2";
      3: return "fz";
      4: return "beta";
      5: return "sr_pos";
      6: return "sr_neg";
      default: return "td";
    endcase
  endfunction

  function automatic integer index_of(input string name);
    for (integer k = 0; k < 8; k = k + 1)
      if (name == name_of(k)) return k;
    return -1;
  endfunction

endmodule
