`timescale 1ps/1fs
// gainstage: real-number model of the stage, differential volts.
//
//   p1:   vs = vin at the fall of phi1; v1 = vo = 0 (S6 and S5 closed)
//   gap:  from the fall of phi1 plus tkick to the rise of phi2 plus td:
//           e   = kick 2 vs
//           v1' = w_p1 (A1 e - v1),  vo = 0
//   p2:   from the rise of phi2 plus td:
//           e   = beta (2 vs - vo)
//           v1' = w_p1 (A1 e - v1)
//           vo' = clamp(w_p2 (Af e + A2 v1 - vo), -sr_neg, +sr_pos)
//
// A0 = A1 A2 + Af, w_z = w_p1 (1 + A1 A2 / Af): Af = A0 w_p1 / w_z; A2 = 1 (v1 at the
// output's scale, only A1 A2 is seen outside). fp1 < 0 with A0 < 0: a right-half-plane
// pole, as the extracted core's held loop has below 100 kHz.
//
// First stage linear: a tanh limit at V_L = I_tail/gm1 of the input pair (the held
// operating point, printed by the bench as vl_mv) left the model's doublet tail exposed at
// ff and its overshoot short at tt and ss (19-50 % on the settling time, doc/failures.md).
// Gap: S6 lets o1 go at the fall of p1e, S1's charge lands on the bottom plates while the
// top plates float, and the OTA sees kick 2 vs until S2 and S4 close; v1 starts p2 there.
//
// Parameters: +params=FILE, one a line, "name value source...", each exactly once:
// a0, fp1 (Hz), fp2 (Hz), fz (Hz), beta, sr_pos, sr_neg (V/s), td (s), kick, tkick (s). +step_ps=H: step (default 5 ps, at most 10 ps).

module gainstage (
    input  wire phi1,
    input  wire phi2,
    input  real vin,
    output real vout
);
  localparam real PI = 3.141592653589793;

  real a0, fp1, fp2, fz, beta, sr_pos, sr_neg, td, kick, tkick;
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

  // ---- p1 ----
  always @(negedge phi1) begin : gap
    vs = vin;
    v1 = 0.0;
    #(tkick * 1e12);
    forever begin
      #(h * 1e12);
      rk4_gap();
    end
  end

  // ---- p2 ----
  always @(posedge phi2) begin : amplify
    vo = 0.0;
    vout = 0.0;
    #(td * 1e12);
    disable gap;
    forever begin
      #(h * 1e12);
      rk4();
      vout = vo;
    end
  end

  always @(negedge phi2) begin
    disable amplify;
    disable gap;
    v1 = 0.0;
    vo = 0.0;
    vout = 0.0;
  end

  function automatic real d_v1(input real x1, input real xo);
    real e;
    e = beta * (2.0 * vs - xo);
    return w1 * (a1 * e - x1);
  endfunction

  function automatic real d_v1_gap(input real x1);
    real e;
    e = kick * 2.0 * vs;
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
  task automatic rk4_gap;
    real k1, k2, k3, k4;
    k1 = d_v1_gap(v1);
    k2 = d_v1_gap(v1 + 0.5 * h * k1);
    k3 = d_v1_gap(v1 + 0.5 * h * k2);
    k4 = d_v1_gap(v1 + h * k3);
    v1 = v1 + h / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4);
  endtask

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
    reg [9:0] seen;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "gainstage model: no parameter file (+params=FILE)");
    if (!$value$plusargs("step_ps=%f", x)) x = 5.0;
    if (!(x > 0.0 && x <= 10.0))
      $fatal(1, "gainstage model: step %g ps, not in (0, 10]", x);
    h = x * 1e-12;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "gainstage model: cannot open %s", path);
    lineno = 0;
    seen = 10'b0;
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
        8: kick = x;
        9: tkick = x;
      endcase
      $write("gainstage model: %s %g,%s", name, x, source);
      if (source.len() == 0 || source.substr(source.len() - 1, source.len() - 1) != "\n")
        $write("\n");
    end
    $fclose(fd);
    for (k = 0; k < 10; k = k + 1)
      if (!seen[k]) $fatal(1, "gainstage model: %s has no %s", path, name_of(k));
    if (!(a0 != 0.0 && fp1 != 0.0 && fz > 0.0 && fp2 > 0.0))
      $fatal(1, "gainstage model: a0 and fp1 must not be zero, fz and fp2 must be positive");
    if (!(beta > 0.0 && beta <= 1.0))
      $fatal(1, "gainstage model: beta %g not in (0, 1]", beta);
    if (!(sr_pos > 0.0 && sr_neg > 0.0))
      $fatal(1, "gainstage model: slew rates must be positive (sr_pos %g, sr_neg %g)", sr_pos, sr_neg);
    if (!(td >= 0.0 && td < 1e-8))
      $fatal(1, "gainstage model: td %g s not in [0, 10 ns)", td);
    if (!(kick >= -1.0 && kick <= 1.0))
      $fatal(1, "gainstage model: kick %g not in [-1, 1]", kick);
    if (!(tkick >= 0.0 && tkick < 1e-8))
      $fatal(1, "gainstage model: tkick %g s not in [0, 10 ns)", tkick);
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
      7: return "td";
      8: return "kick";
      default: return "tkick";
    endcase
  endfunction

  function automatic integer index_of(input string name);
    for (integer k = 0; k < 10; k = k + 1)
      if (name == name_of(k)) return k;
    return -1;
  endfunction

endmodule
