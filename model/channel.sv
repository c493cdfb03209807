// Channel real-number model

package channel_pkg;
  localparam real PI = 3.141592653589793;
  localparam longint SAMPLES_PER_UI = 64;
  localparam longint MIN_PULSE_UI = 40;
  localparam longint MAX_PULSE_UI = 1024;
  localparam longint MAX_BITS = 1 << 17;
endpackage


// One pole, ramp-invariant: exact at the samples for an input that is linear between them
module one_pole (
  input  logic clk,
  input  logic rst,
  input  real  pole_hz,
  input  real  dt,
  input  real  x,
  output real  y
);
  import channel_pkg::*;

  real wdt, a, b0, b1;
  real x_prev, y_prev;

  assign wdt = 2.0 * PI * pole_hz * dt;
  assign y = a * y_prev + b0 * x + b1 * x_prev;

  // Latch the coefficients at reset only, to keep exponentials out of the sample loop.
  always_ff @(posedge clk) begin
    if (rst) begin
      a <= $exp(-wdt);
      b0 <= 1.0 - (1.0 - $exp(-wdt)) / wdt;
      b1 <= (1.0 - $exp(-wdt)) / wdt - $exp(-wdt);
      x_prev <= 0.0;
      y_prev <= 0.0;
    end else begin
      x_prev <= x;
      y_prev <= y;
    end
  end
endmodule


// CTLE stage: gain * (1 + s/wz) (1 + s/wz2) / ((1 + s/wp1) (1 + s/wp3) (1 + s/wp2))
module ctle_stage (
  input  logic clk,
  input  logic rst,
  input  real  gain,
  input  real  zero_hz,
  input  real  pole1_hz,
  input  real  pole2_hz,
  input  real  zero2_hz,
  input  real  pole3_hz,
  input  real  dt,
  input  real  x,
  output real  y
);
  real direct, low, shaped, shelved;

  // split the zero and first pole into a direct term and a low-pass
  assign direct = pole1_hz / zero_hz;
  one_pole first (.clk, .rst, .pole_hz(pole1_hz), .dt, .x, .y(low));
  assign shaped = gain * (direct * x + (1.0 - direct) * low);

  // second zero and pole, transparent where they are equal
  zero_pole second_pair (.clk, .rst, .zero_hz(zero2_hz), .pole_hz(pole3_hz), .dt, .x(shaped), .y(shelved));

  one_pole second (.clk, .rst, .pole_hz(pole2_hz), .dt, .x(shelved), .y);
endmodule


// Zero and pole: (1 + s/wz) / (1 + s/wp), a direct term plus a one-pole low-pass
module zero_pole (
  input  logic clk,
  input  logic rst,
  input  real  zero_hz,
  input  real  pole_hz,
  input  real  dt,
  input  real  x,
  output real  y
);
  real direct, low;

  assign direct = pole_hz / zero_hz;
  one_pole low_pass (.clk, .rst, .pole_hz, .dt, .x, .y(low));
  assign y = direct * x + (1.0 - direct) * low;
endmodule


// Limiting stage or driver: static tanh, then one pole
module limiter (
  input  logic clk,
  input  logic rst,
  input  real  gain,
  input  real  clip_v,
  input  real  pole_hz,
  input  real  dt,
  input  real  x,
  output real  y
);
  real shaped;

  assign shaped = clip_v * $tanh(gain * x / clip_v);
  one_pole output_pole (.clk, .rst, .pole_hz, .dt, .x(shaped), .y);
endmodule


// Offset loop: sense pole and integrator
module offset_loop (
  input  logic clk,
  input  logic rst,
  input  real  ugf_hz,
  input  real  sense_pole_hz,
  input  real  forward_gain,
  input  real  offset_v,
  input  real  dt,
  input  real  out,
  output real  sensed,
  output real  v_corr
);
  import channel_pkg::*;

  real rate, sensed_prev;

  one_pole sense (.clk, .rst, .pole_hz(sense_pole_hz), .dt, .x(out), .y(sensed));
  assign rate = 2.0 * PI * ugf_hz / forward_gain;

  // Integrate the sensed output over the interval before the present sample. The present sample
  // depends on v_corr itself, so the correction lags by one sample to keep the loop explicit.
  always_ff @(posedge clk) begin
    if (rst) begin
      v_corr <= -offset_v;
      sensed_prev <= 0.0;
    end else begin
      v_corr <= v_corr - rate * dt * 0.5 * (sensed + sensed_prev);
      sensed_prev <= sensed;
    end
  end
endmodule


// Index the sample arrays with longint counters, wider than their addresses.
/* verilator lint_off WIDTHTRUNC */
module channel;
  import channel_pkg::*;

  // parameters
  real ui_s, samples_per_ui, idle_ui_value;
  real hf_gain, hf_zero_hz, hf_pole1_hz, hf_pole2_hz, hf_zero2_hz, hf_pole3_hz;
  real mf_gain, mf_zero_hz, mf_pole1_hz, mf_pole2_hz, mf_zero2_hz, mf_pole3_hz;
  real la1_gain, la1_clip_v, la1_pole_hz, inject_zero_hz, inject_pole_hz;
  real la2_gain, la2_clip_v, la2_pole_hz;
  real la3_gain, la3_clip_v, la3_pole_hz;
  real drv_gain, drv_clip_v, drv_pole_hz;
  real loop_ugf_hz, loop_sense_pole_hz, loop_offset_v;

  real dt;
  longint idle_ui;
  real pulse [MAX_PULSE_UI * SAMPLES_PER_UI];
  longint pulse_length;
  real symbol [MAX_BITS];
  longint symbol_count;
  longint samples;
  longint n;
  int wave_fd;
  bit trace;

  logic clk = 1'b0;
  logic rst = 1'b1;
  real ctle_in;
  real hf_out, mf_out, la1_out, la1_shelved, la2_in, la2_out, la3_out, drv_out, sensed, v_corr;

  // signal path
  ctle_stage hf (.clk, .rst, .gain(hf_gain), .zero_hz(hf_zero_hz), .pole1_hz(hf_pole1_hz), .pole2_hz(hf_pole2_hz),
                 .zero2_hz(hf_zero2_hz), .pole3_hz(hf_pole3_hz), .dt, .x(ctle_in), .y(hf_out));
  ctle_stage mf (.clk, .rst, .gain(mf_gain), .zero_hz(mf_zero_hz), .pole1_hz(mf_pole1_hz), .pole2_hz(mf_pole2_hz),
                 .zero2_hz(mf_zero2_hz), .pole3_hz(mf_pole3_hz), .dt, .x(hf_out), .y(mf_out));
  limiter la1 (.clk, .rst, .gain(la1_gain), .clip_v(la1_clip_v), .pole_hz(la1_pole_hz), .dt, .x(mf_out), .y(la1_out));

  // The inject pair's gates follow la1's output through their gate-drain capacitance, which
  // takes a shelf off la1's gain above about 100 MHz.
  zero_pole inject (.clk, .rst, .zero_hz(inject_zero_hz), .pole_hz(inject_pole_hz), .dt, .x(la1_out), .y(la1_shelved));
  assign la2_in = la1_shelved + loop_offset_v + v_corr;

  limiter la2 (.clk, .rst, .gain(la2_gain), .clip_v(la2_clip_v), .pole_hz(la2_pole_hz), .dt, .x(la2_in), .y(la2_out));
  limiter la3 (.clk, .rst, .gain(la3_gain), .clip_v(la3_clip_v), .pole_hz(la3_pole_hz), .dt, .x(la2_out), .y(la3_out));
  limiter drv (.clk, .rst, .gain(drv_gain), .clip_v(drv_clip_v), .pole_hz(drv_pole_hz), .dt, .x(la3_out), .y(drv_out));

  // offset loop around la2, la3 and the driver
  offset_loop loop (.clk, .rst, .ugf_hz(loop_ugf_hz), .sense_pole_hz(loop_sense_pole_hz),
                    .forward_gain(la2_gain * la3_gain * drv_gain), .offset_v(loop_offset_v), .dt, .out(drv_out),
                    .sensed, .v_corr);

  // cable output at a sample: each bit's pulse response that covers n
  function automatic real cable_sample(longint sample);
    real sum = 0.0;
    for (longint k = sample / SAMPLES_PER_UI - idle_ui; k >= 0; k--) begin
      longint offset = sample - SAMPLES_PER_UI * (idle_ui + k);
      if (offset >= pulse_length) break;
      if (k < symbol_count) sum += symbol[k] * pulse[offset];
    end
    return sum;
  endfunction

  function automatic int open_file(string option, string mode);
    string path;
    int fd;
    if (!$value$plusargs({option, "=%s"}, path)) $fatal(1, "model: +%s=FILE is not given", option);
    fd = $fopen(path, mode);
    if (fd == 0) $fatal(1, "model: cannot open %s", path);
    return fd;
  endfunction

  // The runner writes every parameter in this order, checked and in full precision.
  task automatic read_parameter(int fd, string expected, output real value);
    string name;
    if ($fscanf(fd, "%s %f", name, value) != 2 || name != expected)
      $fatal(1, "model: expected parameter %s, read %s", expected, name);
  endtask

  task automatic read_parameters();
    int fd;
    fd = open_file("params", "r");
    read_parameter(fd, "ui_s", ui_s);
    read_parameter(fd, "samples_per_ui", samples_per_ui);
    read_parameter(fd, "idle_ui", idle_ui_value);
    read_parameter(fd, "hf_gain", hf_gain);
    read_parameter(fd, "hf_zero_hz", hf_zero_hz);
    read_parameter(fd, "hf_pole1_hz", hf_pole1_hz);
    read_parameter(fd, "hf_pole2_hz", hf_pole2_hz);
    read_parameter(fd, "hf_zero2_hz", hf_zero2_hz);
    read_parameter(fd, "hf_pole3_hz", hf_pole3_hz);
    read_parameter(fd, "mf_gain", mf_gain);
    read_parameter(fd, "mf_zero_hz", mf_zero_hz);
    read_parameter(fd, "mf_pole1_hz", mf_pole1_hz);
    read_parameter(fd, "mf_pole2_hz", mf_pole2_hz);
    read_parameter(fd, "mf_zero2_hz", mf_zero2_hz);
    read_parameter(fd, "mf_pole3_hz", mf_pole3_hz);
    read_parameter(fd, "la1_gain", la1_gain);
    read_parameter(fd, "la1_clip_v", la1_clip_v);
    read_parameter(fd, "la1_pole_hz", la1_pole_hz);
    read_parameter(fd, "inject_zero_hz", inject_zero_hz);
    read_parameter(fd, "inject_pole_hz", inject_pole_hz);
    read_parameter(fd, "la2_gain", la2_gain);
    read_parameter(fd, "la2_clip_v", la2_clip_v);
    read_parameter(fd, "la2_pole_hz", la2_pole_hz);
    read_parameter(fd, "la3_gain", la3_gain);
    read_parameter(fd, "la3_clip_v", la3_clip_v);
    read_parameter(fd, "la3_pole_hz", la3_pole_hz);
    read_parameter(fd, "drv_gain", drv_gain);
    read_parameter(fd, "drv_clip_v", drv_clip_v);
    read_parameter(fd, "drv_pole_hz", drv_pole_hz);
    read_parameter(fd, "loop_ugf_hz", loop_ugf_hz);
    read_parameter(fd, "loop_sense_pole_hz", loop_sense_pole_hz);
    read_parameter(fd, "loop_offset_v", loop_offset_v);
    $fclose(fd);

    if (samples_per_ui != real'(SAMPLES_PER_UI)) $fatal(1, "model: samples_per_ui must be %0d", SAMPLES_PER_UI);
    dt = ui_s / SAMPLES_PER_UI;
    idle_ui = longint'(idle_ui_value);
  endtask

  task automatic read_pulse();
    int fd;
    real sample;
    fd = open_file("pulse", "r");
    pulse_length = 0;
    while ($fscanf(fd, "%f", sample) == 1) begin
      if (pulse_length == MAX_PULSE_UI * SAMPLES_PER_UI)
        $fatal(1, "model: pulse response is longer than %0d samples", MAX_PULSE_UI * SAMPLES_PER_UI);
      pulse[pulse_length] = sample;
      pulse_length++;
    end
    if (!$feof(fd)) $fatal(1, "model: pulse file holds a line that is not a number after %0d samples", pulse_length);
    $fclose(fd);
    if (pulse_length < MIN_PULSE_UI * SAMPLES_PER_UI)
      $fatal(1, "model: pulse response of %0d samples is shorter than %0d", pulse_length, MIN_PULSE_UI * SAMPLES_PER_UI);
  endtask

  task automatic read_bits();
    int fd, bit_value;
    fd = open_file("bits", "r");
    symbol_count = 0;
    while ($fscanf(fd, "%d", bit_value) == 1) begin
      if (bit_value != 0 && bit_value != 1) $fatal(1, "model: bit %0d is %0d, not 0 or 1", symbol_count, bit_value);
      if (symbol_count == MAX_BITS) $fatal(1, "model: more than %0d bits", MAX_BITS);
      symbol[symbol_count] = bit_value == 1 ? 1.0 : -1.0;
      symbol_count++;
    end
    if (!$feof(fd)) $fatal(1, "model: bits file holds a line that is not a bit after %0d bits", symbol_count);
    $fclose(fd);
    if (symbol_count == 0) $fatal(1, "model: bits file is empty");
  endtask

  task automatic write_sample();
    if (trace)
      $fwrite(wave_fd, "%.12e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e\n", n * dt, drv_out,
              ctle_in, hf_out, mf_out, la1_out, la2_in, la2_out, la3_out, drv_out, v_corr, sensed);
    else
      $fwrite(wave_fd, "%.12e %.9e\n", n * dt, drv_out);
  endtask

  initial begin
    read_parameters();
    read_pulse();
    read_bits();
    trace = $test$plusargs("trace");
    wave_fd = open_file("out", "w");

    // The record ends on the last bit's end, as the transient benches stop there.
    samples = (idle_ui + symbol_count) * SAMPLES_PER_UI + 1;
    $display("model: %0d bits after %0d idle unit intervals, %0d samples", symbol_count, idle_ui, samples);
  end

  // Drive the sample clock from a process of its own. Verilator evaluates the stages again whenever a
  // process with delays writes one of their inputs, so the one that reads the files must have none.
  initial forever #1 clk = ~clk;

  // Reset every stage to the no-signal state on the first edge, then write sample n and move to the next on each.
  always_ff @(posedge clk) begin
    rst <= 1'b0;
    if (rst) begin
      n <= 0;
      ctle_in <= cable_sample(0);
    end else begin
      write_sample();
      if (n == samples - 1) begin
        $fclose(wave_fd);
        $display("model: done");
        $finish;
      end
      n <= n + 1;
      ctle_in <= cable_sample(n + 1);
    end
  end
endmodule
/* verilator lint_on WIDTHTRUNC */
