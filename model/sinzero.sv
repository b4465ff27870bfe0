// Real-number model of the Sinzero discriminator, one decision per cycle.
`timescale 1ns / 1ps

module sinzero_model (
    input real vpix_mv,
    input logic phi_cal,
    input logic phi_amp,
    input logic phi_latch,
    input logic [5:0] code,
    input logic range,
    input logic cal,
    input logic pd,
    output logic hit
);

  localparam real CLOCK_TO_Q_NS = 0.2;
  localparam int NAME_COUNT = 27;

  // PARAMETERS
  real lsb_fine_mv, lsb_coarse_mv, dac_zero_fine_mv, dac_zero_coarse_mv, cal_shift_lsb;
  real gain_a1, gain_a2, gain_a3, gain_a4, gain_buffer;
  real injection_s2_mv, injection_s3_mv, injection_s4_mv, injection_s5_mv;
  real a1_gain_change, offset_a1_mv, latch_offset_mv;
  real latch_delay_ns, latch_ref_mv, latch_tau_ns, ffclk_delay_ns;
  real noise_uv, wake_dead_ns, wake_tau_ns, range_tau_ns;
  real dac_error_fine_mv[64];
  real dac_error_coarse_mv[64];
  real offset_mv;  // +offset_mv, added at the input
  bit  trace;      // +trace prints every decision

  // PARAMETER FILE
  string names[NAME_COUNT] = '{
      "lsb_fine_mv", "lsb_coarse_mv", "dac_zero_fine_mv", "dac_zero_coarse_mv", "cal_shift_lsb",
      "gain_a1", "gain_a2", "gain_a3", "gain_a4", "gain_buffer",
      "injection_s2_mv", "injection_s3_mv", "injection_s4_mv", "injection_s5_mv",
      "a1_gain_change", "offset_a1_mv", "latch_offset_mv",
      "latch_delay_ns", "latch_ref_mv", "latch_tau_ns", "ffclk_delay_ns",
      "noise_uv", "wake_dead_ns", "wake_tau_ns", "range_tau_ns",
      "dac_error_fine_mv", "dac_error_coarse_mv"
  };
  real values[NAME_COUNT];
  bit given[NAME_COUNT];
  string params_file;

  task automatic fail(input string message);
    $display("error: %s", message);
    $fatal(1);
  endtask

  // Icarus reads "\r" as a plain r, so the carriage return is written as its code.
  function automatic int word_count(input string line);
    int count = 0;
    bit in_word = 0;
    bit blank;
    for (int i = 0; i < line.len(); i++) begin
      blank = line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == 8'h0D;
      if (!blank && !in_word) count++;
      in_word = !blank;
    end
    return count;
  endfunction

  function automatic string word(input string line, input int index);
    int count = 0;
    int start = 0;
    bit in_word = 0;
    bit blank;
    for (int i = 0; i <= line.len(); i++) begin
      blank = i == line.len() || line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == 8'h0D;
      if (!blank && !in_word) start = i;
      if (blank && in_word) begin
        if (count == index) return line.substr(start, i - 1);
        count++;
      end
      in_word = !blank;
    end
    return "";
  endfunction

  // Sign, digits with one point, then an optional exponent. $sscanf alone would take "1.5x".
  function automatic bit is_number(input string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_code(input string text);
    int value;
    if (text.len() == 0 || text.len() > 2) return 0;
    for (int i = 0; i < text.len(); i++) if (text[i] < "0" || text[i] > "9") return 0;
    void'($sscanf(text, "%d", value));
    return value <= 63;
  endfunction

  function automatic int name_index(input string name);
    foreach (names[i]) if (names[i] == name) return i;
    return -1;
  endfunction

  task automatic read_params();
    string line, name, where;
    int stream, index, code_value;
    int number = 0;
    real value;
    bit in_coarse;
    bit fine_error_given[64];
    bit coarse_error_given[64];

    if (!$value$plusargs("params=%s", params_file)) fail("no parameter file, give +params=FILE");
    stream = $fopen(params_file, "r");
    if (stream == 0) fail($sformatf("cannot open parameter file %s", params_file));

    while ($fgets(line, stream) > 0) begin
      number++;
      where = $sformatf("%s line %0d", params_file, number);
      name = word(line, 0);
      if (name.len() == 0 || name[0] == "#") continue;
      index = name_index(name);
      if (index < 0) fail($sformatf("%s: unknown parameter %s", where, name));

      // Per-code errors
      if (name == "dac_error_fine_mv" || name == "dac_error_coarse_mv") begin
        if (word_count(line) != 3 || !is_code(word(line, 1)) || !is_number(word(line, 2)))
          fail($sformatf("%s: expected %s, a code from 0 to 63 and a value", where, name));
        void'($sscanf(word(line, 1), "%d", code_value));
        void'($sscanf(word(line, 2), "%f", value));
        in_coarse = name == "dac_error_coarse_mv";
        if (in_coarse ? coarse_error_given[code_value] : fine_error_given[code_value])
          fail($sformatf("%s: %s %0d is given twice", where, name, code_value));
        if (in_coarse) begin
          dac_error_coarse_mv[code_value] = value;
          coarse_error_given[code_value] = 1;
        end else begin
          dac_error_fine_mv[code_value] = value;
          fine_error_given[code_value] = 1;
        end
        continue;
      end

      if (word_count(line) != 2 || !is_number(word(line, 1)))
        fail($sformatf("%s: expected %s and one number", where, name));
      if (given[index]) fail($sformatf("%s: %s is given twice", where, name));
      void'($sscanf(word(line, 1), "%f", values[index]));
      given[index] = 1;
    end
    $fclose(stream);
  endtask

  function automatic real param(input string name);
    int index = name_index(name);
    if (index < 0 || !given[index]) begin
      $display("error: %s: %s is missing", params_file, name);
      $fatal(1);
    end
    return values[index];
  endfunction

  task automatic need_positive(input string name, input real value);
    if (!(value > 0.0)) fail($sformatf("%s: %s must be positive", params_file, name));
  endtask

  task automatic need_not_negative(input string name, input real value);
    if (value < 0.0) fail($sformatf("%s: %s must not be negative", params_file, name));
  endtask

  // NOISE GENERATOR
  // xorshift32 and Box-Muller, so that every simulator draws the same sequence
  int unsigned noise_state;

  // The seed is hashed (murmur3 finalizer) because xorshift32 gives related first draws for
  // seeds that lie close together, such as one seed per offset.
  function automatic int unsigned hashed(input int unsigned seed);
    int unsigned h = seed + 32'h9E37_79B9;
    h = h ^ (h >> 16);
    h = h * 32'h85EB_CA6B;
    h = h ^ (h >> 13);
    h = h * 32'hC2B2_AE35;
    h = h ^ (h >> 16);
    return h == 0 ? 32'h9E37_79B9 : h;
  endfunction

  function automatic real uniform();
    noise_state = noise_state ^ (noise_state << 13);
    noise_state = noise_state ^ (noise_state >> 17);
    noise_state = noise_state ^ (noise_state << 5);
    return real'(noise_state) / 4294967296.0;
  endfunction

  function automatic real gaussian();
    real radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * 3.141592653589793 * uniform());
  endfunction

  // SET-UP AT TIME 0
  initial begin
    int seed;
    real noise_override;

    read_params();
    lsb_fine_mv = param("lsb_fine_mv");
    lsb_coarse_mv = param("lsb_coarse_mv");
    dac_zero_fine_mv = param("dac_zero_fine_mv");
    dac_zero_coarse_mv = param("dac_zero_coarse_mv");
    cal_shift_lsb = param("cal_shift_lsb");
    gain_a1 = param("gain_a1");
    gain_a2 = param("gain_a2");
    gain_a3 = param("gain_a3");
    gain_a4 = param("gain_a4");
    gain_buffer = param("gain_buffer");
    injection_s2_mv = param("injection_s2_mv");
    injection_s3_mv = param("injection_s3_mv");
    injection_s4_mv = param("injection_s4_mv");
    injection_s5_mv = param("injection_s5_mv");
    a1_gain_change = param("a1_gain_change");
    offset_a1_mv = param("offset_a1_mv");
    latch_offset_mv = param("latch_offset_mv");
    latch_delay_ns = param("latch_delay_ns");
    latch_ref_mv = param("latch_ref_mv");
    latch_tau_ns = param("latch_tau_ns");
    ffclk_delay_ns = param("ffclk_delay_ns");
    noise_uv = param("noise_uv");
    wake_dead_ns = param("wake_dead_ns");
    wake_tau_ns = param("wake_tau_ns");
    range_tau_ns = param("range_tau_ns");

    need_positive("lsb_fine_mv", lsb_fine_mv);
    need_positive("lsb_coarse_mv", lsb_coarse_mv);
    need_positive("gain_a1", gain_a1);
    need_positive("gain_a2", gain_a2);
    need_positive("gain_a3", gain_a3);
    need_positive("gain_a4", gain_a4);
    need_positive("gain_buffer", gain_buffer);
    need_positive("latch_ref_mv", latch_ref_mv);
    need_positive("latch_tau_ns", latch_tau_ns);
    need_positive("ffclk_delay_ns", ffclk_delay_ns);
    need_positive("wake_tau_ns", wake_tau_ns);
    need_positive("range_tau_ns", range_tau_ns);
    need_not_negative("latch_delay_ns", latch_delay_ns);
    need_not_negative("wake_dead_ns", wake_dead_ns);

    if ($value$plusargs("noise_uv=%f", noise_override)) noise_uv = noise_override;
    need_not_negative("noise_uv", noise_uv);
    if (!$value$plusargs("offset_mv=%f", offset_mv)) offset_mv = 0.0;
    if (!$value$plusargs("seed=%d", seed)) fail("no noise seed, give +seed=N");
    noise_state = hashed(seed);
    trace = $test$plusargs("trace");
  end

  // INPUT AND RESET LEVEL
  real vreset_mv;

  always @(negedge phi_cal) vreset_mv <= vpix_mv;

  // A1 TO A4
  // Every stage's own offset is stored on its coupling pair. What is left is the step that
  // each reset switch leaves when it opens, divided by the gain in front of it, and A1's gain
  // change acting on its stored input.
  function automatic real chain_gain();
    return gain_a1 * gain_a2 * gain_a3 * gain_a4 * gain_buffer;
  endfunction

  function automatic real stored_offset_mv();
    real a1 = a1_gain_change * (vreset_mv + offset_a1_mv);
    real s2 = injection_s2_mv / gain_a1;
    real s3 = injection_s3_mv / (gain_a1 * gain_a2);
    real s4 = injection_s4_mv / (gain_a1 * gain_a2 * gain_a3);
    real s5 = injection_s5_mv / (gain_a1 * gain_a2 * gain_a3 * gain_a4);
    return s2 + s3 + s4 + s5 + a1 + offset_mv;
  endfunction

  // Smallest latch input that decides before the flip-flop clock
  function automatic real latch_decided_mv();
    return latch_ref_mv * $exp((latch_delay_ns - ffclk_delay_ns) / latch_tau_ns);
  endfunction

  // Input-referred trip point at zero threshold. Besides the stored offset it holds the latch
  // offset and the smallest decided latch input, both divided by the chain gain, because the
  // calibration cancels all three.
  function automatic real residual_offset_mv();
    return stored_offset_mv() + (latch_offset_mv - latch_decided_mv()) / chain_gain();
  endfunction

  // WAKE-UP
  realtime pd_fell_ns;
  bit pd_fell;

  always @(negedge pd) begin
    if ($realtime > 0) begin
      pd_fell_ns <= $realtime;
      pd_fell <= 1'b1;
    end
  end

  function automatic real wake_scale(input realtime now);
    if (!pd_fell) return 1.0;
    return 1.0 - $exp(-(now - pd_fell_ns) / wake_tau_ns);
  endfunction

  function automatic bit waking(input realtime now);
    return pd_fell && now - pd_fell_ns < wake_dead_ns;
  endfunction

  // RANGE SETTLING
  // The model starts settled in the range that it has at time 0. A later change blends from
  // the value reached at that moment, so changes closer than range_tau_ns stay continuous.
  // Only this block reads range, because Verilator flags a net that one flop reads as data
  // and another as its edge.
  bit coarse;  // range the DAC settles to
  bit range_changed;
  realtime range_changed_ns;
  real lsb_from_mv, zero_from_mv;

  function automatic real settled_lsb_mv(input logic in_coarse);
    return in_coarse ? lsb_coarse_mv : lsb_fine_mv;
  endfunction

  function automatic real settled_zero_mv(input logic in_coarse);
    return in_coarse ? dac_zero_coarse_mv : dac_zero_fine_mv;
  endfunction

  function automatic real toward(input real from_value, input real to_value, input realtime now);
    if (!range_changed) return to_value;
    return to_value + (from_value - to_value) * $exp(-(now - range_changed_ns) / range_tau_ns);
  endfunction

  initial coarse = range;

  always @(range) begin
    if ($realtime > 0) begin
      lsb_from_mv <= toward(lsb_from_mv, settled_lsb_mv(coarse), $realtime);
      zero_from_mv <= toward(zero_from_mv, settled_zero_mv(coarse), $realtime);
      range_changed_ns <= $realtime;
      range_changed <= 1'b1;
    end
    coarse <= range;
  end

  // DAC
  // The code and cal steer the DAC split from the rise of phi_amp.
  bit [5:0] code_amp;
  bit cal_amp;

  always @(posedge phi_amp) begin
    code_amp <= code;
    cal_amp <= cal;
  end

  function automatic real dac_error_mv(input logic in_coarse, input logic [5:0] at_code);
    return in_coarse ? dac_error_coarse_mv[at_code] : dac_error_fine_mv[at_code];
  endfunction

  function automatic real dac_mv(input logic [5:0] at_code, input logic at_cal, input real lsb_mv,
                                 input real zero_mv, input real error_mv);
    return (real'(at_code) - 16.0 + cal_shift_lsb * real'(at_cal)) * lsb_mv + zero_mv + error_mv;
  endfunction

  function automatic real threshold_mv(input realtime now);
    real lsb_mv = toward(lsb_from_mv, settled_lsb_mv(coarse), now);
    real zero_mv = toward(zero_from_mv, settled_zero_mv(coarse), now);
    return wake_scale(now) * dac_mv(code_amp, cal_amp, lsb_mv, zero_mv, dac_error_mv(coarse, code_amp));
  endfunction

  // Threshold once awake and settled, for benches that compare a found code
  function automatic real settled_threshold_mv(input logic [5:0] at_code, input logic in_coarse,
                                               input logic at_cal);
    return dac_mv(at_code, at_cal, settled_lsb_mv(in_coarse), settled_zero_mv(in_coarse),
                  dac_error_mv(in_coarse, at_code));
  endfunction

  // LATCH AND FLIP-FLOP
  // The flip-flop's D is 1 only for a positive latch input that has decided before the
  // flip-flop clock, so an undecided latch reads as no hit.
  bit flop;

  always @(posedge phi_latch or posedge pd) begin
    if (pd) begin
      flop <= 1'b0;
    end else begin : decide
      realtime now;
      real noise_mv, vth_mv, vin_mv, vl_mv, size_mv, delay_ns;
      logic d;
      string delay_text;

      // Noise, threshold and latch input
      now = $realtime;
      noise_mv = noise_uv * 1e-3 * gaussian();
      vth_mv = threshold_mv(now);
      vin_mv = vpix_mv - vreset_mv + stored_offset_mv() + noise_mv - vth_mv;
      vl_mv = vin_mv * chain_gain() + latch_offset_mv;

      // Decision delay, infinite for a level latch
      size_mv = vl_mv > 0.0 ? vl_mv : -vl_mv;
      delay_ns = size_mv > 0.0 ? latch_delay_ns + latch_tau_ns * $ln(latch_ref_mv / size_mv) : 0.0;
      d = vl_mv > 0.0 && delay_ns < ffclk_delay_ns && !waking(now);

      if (trace) begin
        if (size_mv > 0.0) delay_text = $sformatf("%.4f", delay_ns);
        else delay_text = "inf";
        $write("decision_ns = %.3f code = %0d cal = %0d range = %0d ", now, code_amp, cal_amp, coarse);
        $display("threshold_mv = %.6f input_mv = %.6f latch_mv = %.6f delay_ns = %s d = %0d",
                 vth_mv, vin_mv, vl_mv, delay_text, d);
      end

      // Flip-flop
      #(ffclk_delay_ns + CLOCK_TO_Q_NS);
      flop <= d && !pd;
    end
  end

  assign hit = flop && !pd;

endmodule
