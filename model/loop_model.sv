`timescale 1ns / 1fs

module loop_model #(
  parameter real STEP_NS = 0.005
) (
  input  logic ref_clk,
  input  logic bias_en,
  input  logic preset,
  input  logic pump_en,
  output logic fb,
  output real  vtune,
  output real  filt,
  output real  x
);

  localparam real PI = 3.141592653589793;
  localparam real VMID = 0.9;
  localparam real F0 = 7.2e9;
  localparam real V0 = 0.5;
  localparam real KVCO = 250e6;
  localparam real NDIV = 16.0;
  localparam int POINTS = 128;

  // pump tables: side main (x) or assist (filt), state up, dn or both
  localparam int UP = 0, DN = 1, BOTH = 2;
  localparam int MAIN = 0, ASSIST = 1;

  real vdd, r1, c1, c2, cx, cfilt;
  real ota_gm, ota_pole2, ota_isource, ota_isink, filt_min, filt_max;
  real buffer_bw, buffer_slew, vtune_min, vtune_max;
  real pfd_reset, noise_ota, noise_buffer;

  real pump_v [0:6*POINTS-1];
  real pump_i [0:6*POINTS-1];
  int  pump_n [0:5];
  real gain_v [0:POINTS-1];
  real gain_a [0:POINTS-1];
  int  gain_n;
  real charge_t [0:POINTS-1];
  real charge_q [0:POINTS-1];
  int  charge_n;

  // network state: a across C2 (x less filt), b across C1 (the far end of R1 less filt)
  real a, b, ota_i, phase;

  // pfd
  logic up, dn;
  real up_at, dn_at, reset_at;
  real ref_queue [0:15];
  int  ref_count;

  // integral of vtune since the last reference edge
  int trace;
  real area;

  function automatic real pump(input int side, input int state, input real v);
    int first, count, k;
    first = (side * 3 + state) * POINTS;
    count = pump_n[side * 3 + state];
    if (v <= pump_v[first]) return pump_i[first];
    for (k = first; k < first + count - 1; k++)
      if (v <= pump_v[k+1])
        return pump_i[k] + (pump_i[k+1] - pump_i[k]) * (v - pump_v[k]) / (pump_v[k+1] - pump_v[k]);
    return pump_i[first+count-1];
  endfunction

  function automatic real ota_gain(input real v);
    int k;
    if (v <= gain_v[0]) return gain_a[0];
    for (k = 0; k < gain_n - 1; k++)
      if (v <= gain_v[k+1])
        return gain_a[k] + (gain_a[k+1] - gain_a[k]) * (v - gain_v[k]) / (gain_v[k+1] - gain_v[k]);
    return gain_a[gain_n-1];
  endfunction

  function automatic real pfd_charge(input real offset);
    int k;
    if (offset <= charge_t[0]) return charge_q[0];
    for (k = 0; k < charge_n - 1; k++)
      if (offset <= charge_t[k+1])
        return charge_q[k] + (charge_q[k+1] - charge_q[k]) * (offset - charge_t[k]) / (charge_t[k+1] - charge_t[k]);
    return charge_q[charge_n-1];
  endfunction

  function automatic real pump_current(input int side, input logic u, input logic d, input real v);
    if (u && d) return pump(side, BOTH, v);
    if (u) return pump(side, UP, v);
    if (d) return pump(side, DN, v);
    return 0.0;
  endfunction

  // the pfd deck's charge per period at this offset, less what the pump tables give at vmid; it saturates at
  // the ends of the deck's offsets, where the pulses are wider than the pfd's own edges
  function automatic real charge_correction(input real offset);
    real clipped, own;
    clipped = offset;
    if (clipped < charge_t[0]) clipped = charge_t[0];
    if (clipped > charge_t[charge_n-1]) clipped = charge_t[charge_n-1];
    if (clipped >= 0.0)
      own = pump(MAIN, UP, VMID) * clipped + pump(MAIN, BOTH, VMID) * pfd_reset;
    else
      own = -pump(MAIN, DN, VMID) * clipped + pump(MAIN, BOTH, VMID) * pfd_reset;
    return pfd_charge(clipped) - own;
  endfunction

  task automatic load(input string path);
    int file, side, state, t, count;
    string line, name, word1, word2;
    real v1, v2;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "loop_model: cannot read %s", path);
    for (t = 0; t < 6; t++) pump_n[t] = 0;
    gain_n = 0;
    charge_n = 0;
    vdd = 0.0;
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#") continue;
      count = 2;
      if (name == "ota_gain" || name == "pfd_charge") begin
        if ($sscanf(line, "%s %f %f", name, v1, v2) != 3) count = 0;
        else if (name == "ota_gain") begin
          gain_v[gain_n] = v1;
          gain_a[gain_n] = v2;
          gain_n++;
        end else begin
          charge_t[charge_n] = v1;
          charge_q[charge_n] = v2;
          charge_n++;
        end
      end else if (name == "pump") begin
        if ($sscanf(line, "%s %s %s %f %f", name, word1, word2, v1, v2) != 5) count = 0;
        state = word1 == "up" ? UP : word1 == "dn" ? DN : word1 == "both" ? BOTH : -1;
        side = word2 == "main" ? MAIN : word2 == "assist" ? ASSIST : -1;
        if (state < 0 || side < 0) count = 0;
        else begin
          t = side * 3 + state;
          pump_v[t * POINTS + pump_n[t]] = v1;
          pump_i[t * POINTS + pump_n[t]] = v2;
          pump_n[t]++;
        end
      end else if (name != "corner") begin
        count = $sscanf(line, "%s %f", name, v1);
        if (name == "vdd") vdd = v1;
        else if (name == "r1") r1 = v1;
        else if (name == "c1") c1 = v1;
        else if (name == "c2") c2 = v1;
        else if (name == "cx") cx = v1;
        else if (name == "cfilt") cfilt = v1;
        else if (name == "ota_gm") ota_gm = v1;
        else if (name == "ota_pole2") ota_pole2 = v1;
        else if (name == "ota_isource") ota_isource = v1;
        else if (name == "ota_isink") ota_isink = v1;
        else if (name == "filt_min") filt_min = v1;
        else if (name == "filt_max") filt_max = v1;
        else if (name == "buffer_bw") buffer_bw = v1;
        else if (name == "buffer_slew") buffer_slew = v1;
        else if (name == "vtune_min") vtune_min = v1;
        else if (name == "vtune_max") vtune_max = v1;
        else if (name == "pfd_reset") pfd_reset = v1;
        else if (name == "noise_ota") noise_ota = v1;
        else if (name == "noise_buffer") noise_buffer = v1;
        else if (name != "ota_pole")
          $fatal(1, "loop_model: unknown entry in %s: %s", path, line);
      end
      if (count != 2) $fatal(1, "loop_model: unreadable line in %s: %s", path, line);
    end
    $fclose(file);
    for (t = 0; t < 6; t++)
      if (pump_n[t] < 2) $fatal(1, "loop_model: pump table %0d of %s has %0d points", t, path, pump_n[t]);
    if (gain_n < 1 || charge_n < 2) $fatal(1, "loop_model: %s lacks the ota gain or the pfd charge", path);
    if (vdd <= 0 || r1 <= 0 || c1 <= 0 || c2 <= 0 || cx <= 0 || cfilt <= 0 || ota_gm <= 0 || ota_pole2 <= 0
        || ota_isource <= 0 || ota_isink <= 0 || buffer_bw <= 0 || buffer_slew <= 0 || pfd_reset <= 0
        || noise_ota <= 0 || noise_buffer <= 0 || filt_max <= filt_min || vtune_max <= vtune_min)
      $fatal(1, "loop_model: a parameter is missing from %s", path);
  endtask

  // charge q into x and p into filt at once, shared by cx, c2 and cfilt
  task automatic inject(input real q, input real p);
    real det;
    det = (cx + c2) * cfilt + cx * c2;
    a = a + (q * cfilt - cx * p) / det;
    filt = filt + ((cx + c2) * p + c2 * q) / det;
  endtask

  // network, ota, buffer and pumps over h seconds with the pfd lines held
  task automatic integrate(input real h, input logic u, input logic d);
    real i_main, i_assist, i_r1, i_target, dv, pole;
    if (!bias_en) begin
      // power-down: x and vtune held at vmid, filt on x through the preset
      x = VMID;
      filt = VMID;
      vtune = VMID;
      a = 0.0;
      b = b - b / (r1 * c1) * h;
      ota_i = 0.0;
      return;
    end

    i_main = pump_current(MAIN, u, d, x);
    i_assist = pump_current(ASSIST, u, d, filt);
    i_r1 = (a - b) / r1;

    i_target = ota_gm * (VMID - x) - ota_gm / ota_gain(filt) * (filt - VMID);
    pole = 2.0 * PI * ota_pole2 * h;
    ota_i = ota_i + (i_target - ota_i) * (pole < 1.0 ? pole : 1.0);
    if (ota_i > ota_isource) ota_i = ota_isource;
    if (ota_i < -ota_isink) ota_i = -ota_isink;
    // at the end of its range the ota's output device has no drain voltage left to drive filt further, so it
    // must not reach x through c2 either
    if (filt >= filt_max && ota_i > 0.0) ota_i = 0.0;
    if (filt <= filt_min && ota_i < 0.0) ota_i = 0.0;

    if (preset) begin
      // x and filt shorted, c1 discharging through r1
      filt = filt + (ota_i + i_main + i_assist) * h / (cx + cfilt);
      a = 0.0;
      b = b - b / (r1 * c1) * h;
    end else begin
      inject((i_main - i_r1) * h, (ota_i + i_assist + i_r1) * h);
      b = b + i_r1 * h / c1;
    end

    // output range of the ota, and the rails at x
    if (filt > filt_max) filt = filt_max;
    if (filt < filt_min) filt = filt_min;
    x = a + filt;
    if (x > vdd) x = vdd;
    if (x < 0.0) x = 0.0;
    a = x - filt;

    // buffer: one pole, slew limited
    pole = 2.0 * PI * buffer_bw * h;
    dv = (filt - vtune) * (pole < 1.0 ? pole : 1.0);
    if (dv > buffer_slew * h) dv = buffer_slew * h;
    if (dv < -buffer_slew * h) dv = -buffer_slew * h;
    vtune = vtune + dv;
    if (vtune > vtune_max) vtune = vtune_max;
    if (vtune < vtune_min) vtune = vtune_min;
  endtask

  // from one time to another (seconds), split at every pfd event
  task automatic advance(input real from, input real to);
    real t, next, fdiv, cycle, fb_at;
    int k;
    t = from;
    while (t < to) begin
      fdiv = (F0 + KVCO * (vtune - V0)) / NDIV;
      cycle = $floor(phase) + 1.0;
      fb_at = t + (cycle - phase) / fdiv;
      next = to;
      for (k = 0; k < ref_count; k++)
        if (ref_queue[k] < next) next = ref_queue[k];
      if (fb_at < next) next = fb_at;
      if (up && dn && reset_at < next) next = reset_at;
      if (next < t) next = t;

      integrate(next - t, up, dn);
      area = area + vtune * (next - t);
      phase = phase + fdiv * (next - t);
      t = next;

      // reference edges due
      k = 0;
      while (k < ref_count) begin
        if (ref_queue[k] <= t) begin
          if (pump_en && bias_en && !up) begin
            up = 1;
            up_at = t;
          end
          if (trace != 0) $fwrite(trace, "%.9e %.9e\n", t, area);
          area = 0.0;
          ref_queue[k] = ref_queue[ref_count-1];
          ref_count--;
        end else
          k++;
      end

      // feedback edge at each whole cycle of the divided phase
      if (t >= fb_at) begin
        phase = cycle;
        if (pump_en && bias_en && !dn) begin
          dn = 1;
          dn_at = t;
        end
      end

      // reset once both lines are high, with the deck's extra charge into x
      if (up && dn) begin
        if (reset_at < 0.0) reset_at = (up_at > dn_at ? up_at : dn_at) + pfd_reset;
        if (t >= reset_at) begin
          inject(charge_correction(dn_at - up_at), 0.0);
          x = a + filt;
          up = 0;
          dn = 0;
          reset_at = -1.0;
        end
      end
    end
    fb = (phase - $floor(phase)) < 0.5;
  endtask


  // small-signal open-loop gain at f (Hz) for a reference fref and filt at vf: the pfd's charge slope at
  // zero offset, the ota with its gain, second pole and network, the assist pump's share at filt, the
  // buffer's pole, the vco's integration and half a reference period of sampling delay
  task automatic open_loop(input real f, input real fref, input real vf, output real re, output real im);
    real w, kphi, share, go, g_re, g_im, y_re, y_im, d_re, d_im, z1_re, z1_im, n_re, n_im, m_re, m_im;
    real p_re, p_im, q_re, q_im, t_re, t_im, h_re, h_im, mag, delay, v_re, v_im;
    w = 2.0 * PI * f;
    kphi = (pfd_charge(1e-12) - pfd_charge(-1e-12)) / 2e-12 / (2.0 * PI);
    share = 0.5 * (pump(ASSIST, UP, vf) / pump(MAIN, UP, VMID) + pump(ASSIST, DN, vf) / pump(MAIN, DN, VMID));
    go = ota_gm / ota_gain(vf);

    // ota transconductance with its second pole
    cdiv(ota_gm, 0.0, 1.0, w / (2.0 * PI * ota_pole2), g_re, g_im);

    // feedback admittance: s c2 + s c1 / (1 + s r1 c1)
    cdiv(0.0, w * c1, 1.0, w * r1 * c1, y_re, y_im);
    y_im = y_im + w * c2;

    // zt = (-share - (y - g) / (y + s cx)) / (y (y - g) / (y + s cx) - (go + s cfilt + y)); filt per amp into x
    cdiv(y_re - g_re, y_im - g_im, y_re, y_im + w * cx, d_re, d_im);
    n_re = -share - d_re;
    n_im = -d_im;
    cmul(y_re, y_im, d_re, d_im, m_re, m_im);
    m_re = m_re - (go + y_re);
    m_im = m_im - (w * cfilt + y_im);
    cdiv(n_re, n_im, m_re, m_im, z1_re, z1_im);

    // buffer and vco: 2 pi kvco / (n s) / (1 + s / wb)
    cdiv(2.0 * PI * KVCO / NDIV, 0.0, -w * w / (2.0 * PI * buffer_bw), w, h_re, h_im);
    cmul(z1_re, z1_im, h_re, h_im, p_re, p_im);

    // sampling delay of half a period
    delay = w / (2.0 * fref);
    cmul(p_re, p_im, $cos(delay), -$sin(delay), q_re, q_im);
    re = kphi * q_re;
    im = kphi * q_im;
  endtask

  // noise at the tuning node (V/rtHz) from the ota's and the buffer's input noise, relaxed by the loop gain:
  // equation (2) of the EPR-on-a-chip paper, with the detector's charge slope for the pump current
  task automatic tune_noise(input real f, output real density);
    real w, icp, z_re, z_im, y_re, y_im, z;
    w = 2.0 * PI * f;
    icp = (pfd_charge(-1e-12) - pfd_charge(1e-12)) / 2e-12;
    cdiv(0.0, w * c1, 1.0, w * r1 * c1, y_re, y_im);
    y_im = y_im + w * c2;
    cdiv(1.0, 0.0, y_re, y_im, z_re, z_im);
    z = $sqrt(z_re * z_re + z_im * z_im);
    density = 4.0 * PI * PI * NDIV * f / (icp * z * KVCO) * $sqrt(noise_ota * noise_ota + noise_buffer * noise_buffer);
  endtask

  task automatic cmul(input real ar, input real ai, input real br, input real bi, output real rr, output real ri);
    rr = ar * br - ai * bi;
    ri = ar * bi + ai * br;
  endtask

  task automatic cdiv(input real ar, input real ai, input real br, input real bi, output real rr, output real ri);
    real d;
    d = br * br + bi * bi;
    rr = (ar * br + ai * bi) / d;
    ri = (ai * br - ar * bi) / d;
  endtask

  string path;
  real start_phase, now, was;

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "loop_model: no +params=FILE");
    load(path);
    if (!$value$plusargs("phase=%f", start_phase)) start_phase = 0.0;
    trace = 0;
    if ($value$plusargs("trace=%s", path)) begin
      trace = $fopen(path, "w");
      if (trace == 0) $fatal(1, "loop_model: cannot write %s", path);
    end
    x = VMID;
    filt = VMID;
    vtune = VMID;
    a = 0.0;
    b = 0.0;
    ota_i = 0.0;
    phase = start_phase;
    up = 0;
    dn = 0;
    reset_at = -1.0;
    ref_count = 0;
    area = 0.0;
    fb = (phase - $floor(phase)) < 0.5;
    was = 0.0;
    forever begin
      #(STEP_NS);
      now = $realtime * 1e-9;
      if (!pump_en) begin
        up = 0;
        dn = 0;
        reset_at = -1.0;
      end
      advance(was, now);
      was = now;
    end
  end

  always @(posedge ref_clk) begin
    ref_queue[ref_count] = $realtime * 1e-9;
    ref_count = ref_count + 1;
  end

endmodule
