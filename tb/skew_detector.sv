// Duty-cycle detector and comparator on a skew table of the model
`timescale 1ns / 1ps

module skew_detector (
    input  logic        ckld,
    input  logic [15:0] hw_d,
    input  logic [5:0]  trim90,
    input  logic [5:0]  trim270,
    input  logic        cmp_clk,
    output logic        cmp_out
);

  localparam real CKLD_NS = 4.0;
  localparam real UI_PS   = 250.0;

  // Table
  real   w2_w1_ps[64];
  real   gain_mv_per_ps;
  real   offset_mv;
  real   noise_mv;
  real   tau_ns;
  real   step_fraction;
  string title;

  // Case settings
  real   shift_ps      = 0.0;
  real   reach_scale   = 1.0;
  bit    offset_forced = 1'b0;
  real   forced_offset_mv;
  int    stuck         = 0;
  int    seed          = 1;

  // Run state and counts
  real         v_mv = 0.0;
  logic [15:0] launched;
  real         code_changed_ns    = 0.0;
  real         pattern_changed_ns = 0.0;
  int          decisions          = 0;
  int          early_decisions    = 0;
  int          split_codes        = 0;
  int          unknown_inputs     = 0;
  logic [5:0]  pad_code;
  real         pad_shift_ps;
  real         pad_scale;
  real         pad_now_mv;
  bit          pad_valid          = 1'b0;

  localparam int STUCK_NONE = 0;
  localparam int STUCK_HIGH = 1;
  localparam int STUCK_LOW  = 2;

  initial cmp_out = 1'b0;

  // Table reader. Any line it cannot place stops the run with the line number.
  task automatic fail_table(input string path, input int line_number, input string reason);
    if (line_number > 0)
      $display("ERROR: skew table %s, line %0d: %s", path, line_number, reason);
    else
      $display("ERROR: skew table %s: %s", path, reason);
    $fatal(1, "skew table %s is unusable", path);
  endtask

  task automatic load(input string path);
    int    file;
    string line;
    string key;
    string extra;
    string second;
    real   value;
    int    code;
    int    fields;
    int    line_number;
    int    rows;
    bit    header_seen;
    bit    have_gain, have_offset, have_noise, have_tau;
    int    first;

    file = $fopen(path, "r");
    if (file == 0) begin
      $display("ERROR: skew table %s cannot be opened", path);
      $fatal(1, "skew table %s is missing", path);
    end

    line_number = 0;
    rows        = 0;
    header_seen = 1'b0;
    have_gain   = 1'b0;
    have_offset = 1'b0;
    have_noise  = 1'b0;
    have_tau    = 1'b0;
    title       = "";

    while ($fgets(line, file)) begin
      line_number++;
      if (line_number == 1) begin
        title = line;
        while (title.len() > 0 && (title[title.len() - 1] == "\n" || title[title.len() - 1] == "\r"))
          title = title.substr(0, title.len() - 2);
      end

      // Commas and blanks both separate fields
      first = -1;
      for (int i = 0; i < line.len(); i++) begin
        if (line[i] == ",")
          line[i] = " ";
        if (first < 0 && line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r")
          first = i;
      end

      if (line_number == 1 && (first < 0 || line[first] != "#"))
        fail_table(path, line_number, "the first line must be a # line naming the corner and run");
      if (first < 0)
        continue;
      if (line[first] == "#")
        continue;

      if (!header_seen) begin
        fields = $sscanf(line, "%s %s %s", key, second, extra);
        if (fields == 2 && key == "code" && second == "w2_w1_ps") begin
          header_seen = 1'b1;
          continue;
        end
        fields = $sscanf(line, "%s %f %s", key, value, extra);
        if (fields != 2)
          fail_table(path, line_number, "expected a name and one number");
        if (key == "gain_mv_per_ps") begin
          gain_mv_per_ps = value;
          have_gain      = 1'b1;
        end else if (key == "offset_mv") begin
          offset_mv   = value;
          have_offset = 1'b1;
        end else if (key == "noise_mv") begin
          noise_mv   = value;
          have_noise = 1'b1;
        end else if (key == "tau_ns") begin
          tau_ns   = value;
          have_tau = 1'b1;
        end else begin
          fail_table(path, line_number, {"unknown name ", key, " (rows follow a 'code w2_w1_ps' line)"});
        end
      end else begin
        fields = $sscanf(line, "%d %f %s", code, value, extra);
        if (fields != 2)
          fail_table(path, line_number, "expected a code and W2-W1 in ps");
        if (rows >= 64)
          fail_table(path, line_number, "more than 64 codes");
        if (code != rows)
          fail_table(path, line_number, $sformatf("code %0d where %0d was due", code, rows));
        w2_w1_ps[rows] = value;
        rows++;
      end
    end
    $fclose(file);

    if (!have_gain || !have_offset || !have_noise || !have_tau)
      fail_table(path, 0, "gain_mv_per_ps, offset_mv, noise_mv and tau_ns are all needed");
    if (!header_seen)
      fail_table(path, 0, "no 'code w2_w1_ps' header");
    if (rows != 64)
      fail_table(path, 0, $sformatf("%0d codes, 64 needed", rows));
    if (!(gain_mv_per_ps > 0.0) || !(tau_ns > 0.0) || !(noise_mv >= 0.0))
      fail_table(path, 0, "gain and tau must be positive and noise not negative");
    step_fraction = 1.0 - $exp(-CKLD_NS / tau_ns);
  endtask

  // Table made up by the bench, rows written straight into w2_w1_ps
  task automatic define(input string name, input real gain, input real offset, input real noise,
                        input real tau);
    title          = name;
    gain_mv_per_ps = gain;
    offset_mv      = offset;
    noise_mv       = noise;
    tau_ns         = tau;
    step_fraction  = 1.0 - $exp(-CKLD_NS / tau_ns);
  endtask

  // Case settings back to the table as written
  task automatic restore();
    shift_ps      = 0.0;
    reach_scale   = 1.0;
    offset_forced = 1'b0;
    stuck         = STUCK_NONE;
    seed          = 1;
    v_mv          = 0.0;
    pad_valid     = 1'b0;
    decisions       = 0;
    early_decisions = 0;
    split_codes     = 0;
    unknown_inputs  = 0;
    cmp_out         = 1'b0;
  endtask

  // Scales the code dependence about code 32 so that codes 0 to 32 move the clock by reach_ps
  task automatic set_reach(input real reach_ps);
    reach_scale = 2.0 * reach_ps / (w2_w1_ps[0] - w2_w1_ps[32]);
  endtask

  function automatic real skew_ps(input int code);
    return w2_w1_ps[32] + (w2_w1_ps[code] - w2_w1_ps[32]) * reach_scale + shift_ps;
  endfunction

  // Fractional code where W2-W1 crosses zero, or -1 when it stays on one side
  function automatic real null_code();
    for (int code = 0; code < 63; code++)
      if (skew_ps(code) >= 0.0 && skew_ps(code + 1) < 0.0)
        return code + skew_ps(code) / (skew_ps(code) - skew_ps(code + 1));
    return -1.0;
  endfunction

  // Mean pad voltage over a half-word, with bits 0, 2, ... in the W1 branches
  function automatic real pad_mv(input logic [15:0] bits, input int code);
    real d;
    real sum;
    d   = skew_ps(code);
    sum = 0.0;
    for (int k = 0; k < 16; k++)
      sum += (bits[k] ? 1.0 : -1.0) * (k % 2 == 0 ? UI_PS - d / 2.0 : UI_PS + d / 2.0);
    return gain_mv_per_ps * sum / 8.0;
  endfunction

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // First-order lag, one step a CKLD cycle, on the half-word the output register launches.
  // The pad voltage is kept until the half-word, the code or a case setting changes.
  always @(posedge ckld) begin
    if ((^{hw_d, trim90}) === 1'bx) begin
      unknown_inputs++;
    end else begin
      if (hw_d !== launched) begin
        pattern_changed_ns = $realtime;
        pad_valid          = 1'b0;
      end
      if (trim90 !== pad_code || shift_ps != pad_shift_ps || reach_scale != pad_scale)
        pad_valid = 1'b0;
      if (!pad_valid) begin
        pad_now_mv   = pad_mv(hw_d, trim90);
        pad_code     = trim90;
        pad_shift_ps = shift_ps;
        pad_scale    = reach_scale;
        pad_valid    = 1'b1;
      end
      launched = hw_d;
      v_mv += (pad_now_mv - v_mv) * step_fraction;
    end
  end

  always @(trim90 or trim270)
    code_changed_ns = $realtime;

  // Latch
  always @(posedge cmp_clk) begin
    real offset;
    real noise;
    bit  decision;

    offset = offset_forced ? forced_offset_mv : offset_mv;
    noise  = noise_mv * gaussian();
    case (stuck)
      STUCK_HIGH: decision = 1'b1;
      STUCK_LOW:  decision = 1'b0;
      default:    decision = v_mv + offset + noise > 0.0;
    endcase

    decisions++;
    if ($realtime - code_changed_ns < 8.0 * tau_ns || $realtime - pattern_changed_ns < 10.0 * tau_ns)
      early_decisions++;
    if (trim90 !== trim270)
      split_codes++;

    cmp_out <= #0.5 decision;
  end

endmodule
