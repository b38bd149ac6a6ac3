`timescale 1ps/1fs
// settle_tb: the model driven by the transistors' own clock edges and input, its output
// written as an ngspice ASCII raw file, so that meas/measure.tcl reads both alike.
//
//   +stim=FILE    lines "time phi1 phi2 vin" (s, 0|1, 0|1, V): the state from that time
//   +raw=FILE     written: time v(voutp) v(voutn) v(phi2) v(phi1) v(vinp) v(vinn)
//   +from=T +to=T +dt=T   its time grid (s)
//   +vdd=V +vcm=V         clock swing, output and input common mode
//   +params=FILE [+step_ps=H]   read by the model (model/gainstage.sv)
// In the raw file each clock crosses vdd/2 at its edge time, on a 0.5 ns ramp as the
// bench's clocks; vinp - vinn is the stimulus vin.

module settle_tb;
  localparam real EDGE = 0.5e-9;
  localparam integer NMAX = 4096;

  reg phi1 = 1'b0;
  reg phi2 = 1'b0;
  real vin = 0.0;
  wire real vout;

  real st[0:NMAX-1];
  integer s1[0:NMAX-1];
  integer s2[0:NMAX-1];
  real sv[0:NMAX-1];
  integer ns;

  real t_from, t_to, dt, vdd, vcm;
  string stim_path, raw_path;

  gainstage dut (.phi1(phi1), .phi2(phi2), .vin(vin), .vout(vout));

  initial begin
    read_stimulus();
    fork
      play();
      write_raw();
    join
    $finish;
  end

  // ---- stimulus ----
  task automatic read_stimulus;
    string line, junk;
    integer fd, n, lineno, a, b;
    real t, v;
    if (!$value$plusargs("stim=%s", stim_path)) $fatal(1, "settle_tb: no +stim=FILE");
    if (!$value$plusargs("raw=%s", raw_path)) $fatal(1, "settle_tb: no +raw=FILE");
    if (!$value$plusargs("from=%f", t_from)) $fatal(1, "settle_tb: no +from=T");
    if (!$value$plusargs("to=%f", t_to)) $fatal(1, "settle_tb: no +to=T");
    if (!$value$plusargs("dt=%f", dt)) $fatal(1, "settle_tb: no +dt=T");
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "settle_tb: no +vdd=V");
    if (!$value$plusargs("vcm=%f", vcm)) $fatal(1, "settle_tb: no +vcm=V");
    if (!(dt > 0.0 && t_to > t_from && t_from >= 0.0 && vdd > 0.0))
      $fatal(1, "settle_tb: bad grid or supply (from %g, to %g, dt %g, vdd %g)", t_from, t_to, dt, vdd);
    fd = $fopen(stim_path, "r");
    if (fd == 0) $fatal(1, "settle_tb: cannot open %s", stim_path);
    ns = 0;
    lineno = 0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n == 0) break;
      lineno = lineno + 1;
      junk = "";
      n = $sscanf(line, "%s", junk);
      if (n <= 0 || junk.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%f %d %d %f %s", t, a, b, v, junk);
      if (n != 4 || a < 0 || a > 1 || b < 0 || b > 1)
        $fatal(1, "settle_tb: %s line %0d: expected \"time phi1 phi2 vin\": %s", stim_path, lineno, line);
      if (ns > 0 && t < st[ns-1])
        $fatal(1, "settle_tb: %s line %0d: time goes back", stim_path, lineno);
      if (ns >= NMAX) $fatal(1, "settle_tb: %s: more than %0d lines", stim_path, NMAX);
      st[ns] = t;
      s1[ns] = a;
      s2[ns] = b;
      sv[ns] = v;
      ns = ns + 1;
    end
    $fclose(fd);
    if (ns == 0) $fatal(1, "settle_tb: %s holds no stimulus", stim_path);
  endtask

  task automatic play;
    for (integer k = 0; k < ns; k = k + 1) begin
      #((st[k] * 1e12) - $realtime);
      vin = sv[k];
      phi1 = s1[k];
      phi2 = s2[k];
    end
  endtask

  // one clock's waveform: the level of the last state change before t, ramped over
  // EDGE around each edge
  function automatic real clock_v(input integer which, input real t);
    real v, prev, lvl, x;
    v = 0.0;
    prev = 0.0;
    for (integer k = 0; k < ns; k = k + 1) begin
      lvl = (which == 1) ? s1[k] : s2[k];
      if (lvl != prev) begin
        x = (t - st[k]) / EDGE + 0.5;
        if (x < 0.0) x = 0.0;
        if (x > 1.0) x = 1.0;
        v = v + (lvl - prev) * x;
        prev = lvl;
      end
    end
    return v * vdd;
  endfunction

  // ---- raw file ----
  task automatic write_raw;
    integer fd, np, p;
    real t;
    np = $rtoi((t_to - t_from) / dt + 0.5) + 1;
    fd = $fopen(raw_path, "w");
    if (fd == 0) $fatal(1, "settle_tb: cannot write %s", raw_path);
    $fdisplay(fd, "Title: gainstage model (model/gainstage.sv)");
    $fdisplay(fd, "Date: none");
    $fdisplay(fd, "Plotname: Transient Analysis");
    $fdisplay(fd, "Flags: real");
    $fdisplay(fd, "No. Variables: 7");
    $fdisplay(fd, "No. Points: %0d", np);
    $fdisplay(fd, "Variables:");
    $fdisplay(fd, "\t0\ttime\ttime");
    $fdisplay(fd, "\t1\tv(voutp)\tvoltage");
    $fdisplay(fd, "\t2\tv(voutn)\tvoltage");
    $fdisplay(fd, "\t3\tv(phi2)\tvoltage");
    $fdisplay(fd, "\t4\tv(phi1)\tvoltage");
    $fdisplay(fd, "\t5\tv(vinp)\tvoltage");
    $fdisplay(fd, "\t6\tv(vinn)\tvoltage");
    $fdisplay(fd, "Values:");
    for (p = 0; p < np; p = p + 1) begin
      t = t_from + p * dt;
      #((t * 1e12) - $realtime);
      $fdisplay(fd, " %0d\t%.15e", p, t);
      $fdisplay(fd, "\t%.15e", vcm + 0.5 * vout);
      $fdisplay(fd, "\t%.15e", vcm - 0.5 * vout);
      $fdisplay(fd, "\t%.15e", clock_v(2, t));
      $fdisplay(fd, "\t%.15e", clock_v(1, t));
      $fdisplay(fd, "\t%.15e", vcm + 0.5 * vin);
      $fdisplay(fd, "\t%.15e", vcm - 0.5 * vin);
    end
    $fclose(fd);
  endtask
endmodule
