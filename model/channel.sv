// ---------------------------------------------------------------------------
// channel.sv : driver edges convolved with the channel step
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module channel (
  input  logic tick,
  input  real  time_s,
  output real  v_rx
);
  import lane_params::*;

  localparam int STEP_POINTS = 4096;
  localparam int EDGES       = 256;
  localparam int EDGE_MASK   = EDGES - 1;

  // -------------------------------------------------------------------------
  // Parameters
  // -------------------------------------------------------------------------
  real   ui, dt, rj, noise, offset, sj_amplitude_s, sj_hz;
  real   step_v[STEP_POINTS + 2];
  int    points;
  real   settled_step;
  string channel_name, input_mode;
  real   off_s, on_s;
  bit    has_off, has_on, input_on;

  // pattern
  bit    pattern[$];
  string bits_file;
  bit    use_file;
  bit [6:0] lfsr;

  // edges inside the step response, as grid step and interpolation weights
  longint edge_step[EDGES];
  real   edge_swing[EDGES];
  real   weight_now[EDGES];
  real   weight_next[EDGES];
  int    first_edge, edge_total;
  real   settled;
  longint bit_index;
  real   next_edge_time;
  real   level;
  longint unsigned jitter_state, noise_state;

  function automatic real normal_jitter();
    real u1, u2;
    jitter_state = advance(jitter_state); u1 = uniform(jitter_state);
    jitter_state = advance(jitter_state); u2 = uniform(jitter_state);
    return gaussian(u1, u2);
  endfunction

  function automatic real normal_noise();
    real u1, u2;
    noise_state = advance(noise_state); u1 = uniform(noise_state);
    noise_state = advance(noise_state); u2 = uniform(noise_state);
    return gaussian(u1, u2);
  endfunction

  // PRBS7 (x^7 + x^6 + 1), seed 0x7F, oldest bit of the seed first
  function automatic bit pattern_bit(longint index);
    bit b;
    int position;
    if (use_file) return pattern[index % pattern.size()];
    position = 6 - int'(index);
    if (index < 7) return lfsr[position];
    b = lfsr[6] ^ lfsr[5];
    lfsr = {lfsr[5:0], b};
    return b;
  endfunction

  function automatic bit input_present(real t);
    bit present = input_on;
    if (has_off && t >= off_s) present = 1'b0;
    if (has_on && t >= on_s && (!has_off || on_s >= off_s)) present = 1'b1;
    return present;
  endfunction

  function automatic real edge_at(longint index);
    return index * ui + 0.5 * sj_amplitude_s * $sin(2.0 * PI * sj_hz * index * ui) + rj * normal_jitter();
  endfunction

  initial begin
    int    fd, rows;
    real   number;

    ui     = positive("ui_s");
    dt     = step_s();
    rj     = value("driver_rj_s");
    noise  = value("noise_v_rms");
    offset = value("no_input_offset_v");

    // step response at rx_pad
    channel_name = "long";
    void'($value$plusargs("channel=%s", channel_name));
    if (channel_name != "long" && channel_name != "short")
      $fatal(1, "lane_model: +channel must be long or short, got %s", channel_name);
    rows = read_columns({"channel_", channel_name, ".step"}, 1);
    if (rows > STEP_POINTS) $fatal(1, "lane_model: channel_%s.step is longer than %0d points", channel_name, STEP_POINTS);
    // step_v[0] is the level before the step, so an edge's index is never negative
    points = rows;
    step_v[0] = 0.0;
    for (int i = 0; i < rows; i++) step_v[i + 1] = column[i];
    settled_step = step_v[points];

    // input presence
    input_mode = "on";
    void'($value$plusargs("input=%s", input_mode));
    if (input_mode != "on" && input_mode != "off")
      $fatal(1, "lane_model: +input must be on or off, got %s", input_mode);
    input_on = (input_mode == "on");
    has_off = $value$plusargs("input_off_us=%f", off_s);
    has_on  = $value$plusargs("input_on_us=%f", on_s);
    off_s = off_s * 1e-6;
    on_s  = on_s * 1e-6;

    // sinusoidal jitter
    sj_amplitude_s = 0.0;
    sj_hz = 0.0;
    if ($value$plusargs("sj_uipp=%f", number)) sj_amplitude_s = number * ui;
    if ($value$plusargs("sj_hz=%f", number)) sj_hz = number;

    // pattern, PRBS7 unless a bit file is given
    lfsr = 7'h7F;
    use_file = $value$plusargs("bits=%s", bits_file);
    if (use_file) begin
      byte c;
      fd = $fopen(bits_file, "r");
      if (fd == 0) $fatal(1, "lane_model: cannot open %s", bits_file);
      while (!$feof(fd)) begin
        c = $fgetc(fd);
        if (c == "0" || c == "1") pattern.push_back(c == "1");
        else if (c != 8'd32 && c != 8'd9 && c != 8'd10 && c != 8'd13 && c != 8'hFF)
          $fatal(1, "lane_model: %s holds a character other than 0 and 1", bits_file);
      end
      $fclose(fd);
      if (pattern.size() == 0) $fatal(1, "lane_model: %s holds no bits", bits_file);
    end

    jitter_state = seed_stream(11);
    noise_state  = seed_stream(12);
    first_edge = 0;
    edge_total = 0;
    settled = 0.0;
    level = 0.0;
    bit_index = 0;
    next_edge_time = edge_at(0);
    v_rx = 0.0;
  end

  // -------------------------------------------------------------------------
  // v_rx(t) = sum over edges of (swing / 2) s(t - t_edge) + noise + offset
  // -------------------------------------------------------------------------
  always @(posedge tick or negedge tick) begin
    real    sum, grid, fraction;
    longint now;
    int     index, slot;

    now = longint'($floor(time_s / dt + 0.5));

    // driver edges up to now, each a swing from the old level to the new
    while (next_edge_time <= time_s) begin
      real target;
      bit  b;
      b = pattern_bit(bit_index);
      target = input_present(bit_index * ui) ? (b ? 1.0 : -1.0) : 0.0;
      if (target != level) begin
        if (edge_total == EDGES) $fatal(1, "lane_model: more than %0d edges inside the step response", EDGES);
        slot = (first_edge + edge_total) & EDGE_MASK;
        grid = next_edge_time / dt;
        edge_step[slot] = longint'($floor(grid));
        fraction = 1.0 - (grid - edge_step[slot]);
        edge_swing[slot]  = 0.5 * (target - level);
        weight_now[slot]  = edge_swing[slot] * (1.0 - fraction);
        weight_next[slot] = edge_swing[slot] * fraction;
        edge_total++;
        level = target;
      end
      bit_index++;
      next_edge_time = edge_at(bit_index);
    end

    // edges older than the step response have settled
    while (edge_total > 0 && now - edge_step[first_edge] >= longint'(points)) begin
      settled += edge_swing[first_edge] * settled_step;
      first_edge = (first_edge + 1) & EDGE_MASK;
      edge_total--;
    end

    // the fraction of a step is fixed for each edge, so only its index moves
    sum = 0.0;
    for (int i = 0; i < edge_total; i++) begin
      slot = (first_edge + i) & EDGE_MASK;
      index = int'(now - edge_step[slot]);
      sum += weight_now[slot] * step_v[index] + weight_next[slot] * step_v[index + 1];
    end

    // noise_v_rms is taken in the band up to half the bit rate
    v_rx <= settled + sum + offset + noise * $sqrt(real'(STEPS_PER_UI)) * normal_noise();
  end

endmodule
