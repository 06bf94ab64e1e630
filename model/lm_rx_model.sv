// Real-number model of the Linmark receiver macro with its trim logic.
`timescale 1ns / 1fs

module lm_rx_model #(
    parameter real CAPD = 1.5e-12,  // APD and pad
    parameter real L_SHUNT = 250e-9,  // off-chip inductor to the DC block
    parameter real R_SHUNT = 9.1,
    parameter real C_BLOCK = 1e-6,
    parameter real STEP_FINE = 1e-12,  // integration step around an echo, s
    parameter real STEP_QUIET = 1e-9  // step while the input network is at rest, s
) (
    input  real        in,  // echo current into in, A
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim,
    input  logic       load,
    input  logic [4:0] code_in,
    output logic       stop,
    output logic       arm,
    output logic [4:0] code,
    output logic       done
);

  localparam int AXIS = 512;
  localparam int GRID = 16384;
  localparam int ENTRIES = 29;  // 17 scalars, 9 vectors and 3 grids, each once
  localparam int TRIM_ENTRIES = 14;  // 6 scalars, 7 vectors and 1 grid, each once

  // PARAMETERS FROM THE BLOCK BENCHES
  // Read at time zero from the file named by +lm_rx_params=, which the model bench writes.
  real rest_in, rest_out;  // in and out at rest, V
  real c_in, c_miller, c_out;  // input, in-to-out and output capacitance of lm_tia, F
  real tau_drive;  // lag of the input device, s
  real tau_ref, ref_feedthrough;  // ref low-pass and its share of out at speed
  real tau_first, tau_second, tau_second_trim;  // post-amplifier poles, s
  real trip;  // comparator trip point at the lm_pa2 output, V
  real arm_threshold, arm_delay, arm_width, tau_arm;  // lm_arm, V and s
  real clear_delay;  // stop falls this long after arm, s
  real tia_in[AXIS], tia_out[AXIS];  // axes of the lm_tia current tables, V
  real tia_q[GRID], tia_p[GRID];  // currents into in and out of the circuit, A
  real first_in[AXIS], first_out[AXIS];  // lm_pa1: output difference against out - ref
  real second_in[AXIS], second_out[AXIS];  // lm_pa2: output difference against lm_pa1's
  real depth_axis[AXIS], slope_axis[AXIS];  // comparator delay table axes, V and V/s
  real delay_table[GRID];  // stop after the crossing, s
  real dac[32];  // offset that each code adds at the lm_pa1 input, V
  int n_in, n_out, n_first, n_second, n_depth, n_slope;

  real offset = 0.0;  // input-referred offset of the chain, V (+lm_rx_offset_mv=)

  // With +lm_rx_trim_only the file holds only what a trim with the input network at rest uses:
  // the chain, the comparator delay and the DAC. in must then stay at zero, and arm never fires.
  bit trim_only = 1'b0;

  // TABLES
  // Axes are picked by number, so that no array is copied into a function.
  localparam int TIA_IN = 0, TIA_OUT = 1, FIRST = 2, SECOND = 3, DEPTH = 4, SLOPE = 5;

  function automatic real axis_at(input int axis, input int k);
    case (axis)
      TIA_IN: return tia_in[k];
      TIA_OUT: return tia_out[k];
      FIRST: return first_in[k];
      SECOND: return second_in[k];
      DEPTH: return depth_axis[k];
      default: return slope_axis[k];
    endcase
  endfunction

  function automatic int axis_count(input int axis);
    case (axis)
      TIA_IN: return n_in;
      TIA_OUT: return n_out;
      FIRST: return n_first;
      SECOND: return n_second;
      DEPTH: return n_depth;
      default: return n_slope;
    endcase
  endfunction

  // Cell of the axis that holds value, and the clamped fraction across it.
  function automatic int locate(input int axis, input real value);
    int low = 0, high = axis_count(axis) - 1, middle;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (axis_at(axis, middle) <= value) low = middle;
      else high = middle;
    end
    return low;
  endfunction

  function automatic real fraction(input int axis, input int i, input real value);
    real a = (value - axis_at(axis, i)) / (axis_at(axis, i + 1) - axis_at(axis, i));
    if (a < 0.0) return 0.0;
    if (a > 1.0) return 1.0;
    return a;
  endfunction

  function automatic real first_curve(input real value);
    int i = locate(FIRST, value);
    real a = fraction(FIRST, i, value);
    return first_out[i] + a * (first_out[i+1] - first_out[i]);
  endfunction

  function automatic real second_curve(input real value);
    int i = locate(SECOND, value);
    real a = fraction(SECOND, i, value);
    return second_out[i] + a * (second_out[i+1] - second_out[i]);
  endfunction

  // Currents of lm_tia, bilinear in in and out. Rows run along out.
  task automatic tia_currents(input real level_in, input real level_drive, input real level_out,
                              output real q, output real p);
    int i, j, d, width;
    real a, b, c;
    width = n_in;
    j = locate(TIA_OUT, level_out);
    b = fraction(TIA_OUT, j, level_out);
    i = locate(TIA_IN, level_in);
    a = fraction(TIA_IN, i, level_in);
    q = (1.0 - a) * (1.0 - b) * tia_q[j*width+i] + a * (1.0 - b) * tia_q[j*width+i+1]
        + (1.0 - a) * b * tia_q[(j+1)*width+i] + a * b * tia_q[(j+1)*width+i+1];
    d = locate(TIA_IN, level_drive);
    c = fraction(TIA_IN, d, level_drive);
    p = (1.0 - c) * (1.0 - b) * tia_p[j*width+d] + c * (1.0 - b) * tia_p[j*width+d+1]
        + (1.0 - c) * b * tia_p[(j+1)*width+d] + c * b * tia_p[(j+1)*width+d+1];
  endtask

  function automatic real stop_delay(input real lobe_depth, input real rate);
    int i = locate(DEPTH, lobe_depth);
    int j = locate(SLOPE, rate);
    real a = fraction(DEPTH, i, lobe_depth);
    real b = fraction(SLOPE, j, rate);
    return (1.0 - a) * (1.0 - b) * delay_table[j*n_depth+i] + a * (1.0 - b) * delay_table[j*n_depth+i+1]
        + (1.0 - a) * b * delay_table[(j+1)*n_depth+i] + a * b * delay_table[(j+1)*n_depth+i+1];
  endfunction

  // PARAMETER FILE

  real buffer[GRID];

  function automatic bit used_by_trim(input string name);
    return name == "rest_in" || name == "rest_out" || name == "tau_first" || name == "tau_second"
        || name == "tau_second_trim" || name == "trip" || name == "first_in" || name == "first_out"
        || name == "second_in" || name == "second_out" || name == "depth" || name == "slope"
        || name == "dac" || name == "delay";
  endfunction

  task automatic read_values(input int fd, input int least, input int most, output int count);
    int status = $fscanf(fd, "%d", count);
    if (status != 1 || count < least || count > most) $fatal(1, "lm_rx_model: bad length %0d", count);
    for (int k = 0; k < count; k++) begin
      status = $fscanf(fd, "%g", buffer[k]);
      if (status != 1) $fatal(1, "lm_rx_model: fewer values than announced");
    end
  endtask

  task automatic read_parameters(input string path);
    int fd, status, count, found = 0;
    string kind, name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "lm_rx_model: cannot open %s", path);
    forever begin
      status = $fscanf(fd, "%s %s", kind, name);
      if (status != 2) break;
      found++;
      if (trim_only && !used_by_trim(name)) $fatal(1, "lm_rx_model: %s is not used by a trim at rest", name);
      if (kind == "scalar") begin
        status = $fscanf(fd, "%g", value);
        if (status != 1) $fatal(1, "lm_rx_model: %s has no value", name);
        if (name == "rest_in") rest_in = value;
        else if (name == "rest_out") rest_out = value;
        else if (name == "c_in") c_in = value;
        else if (name == "c_miller") c_miller = value;
        else if (name == "c_out") c_out = value;
        else if (name == "tau_drive") tau_drive = value;
        else if (name == "tau_ref") tau_ref = value;
        else if (name == "ref_feedthrough") ref_feedthrough = value;
        else if (name == "tau_first") tau_first = value;
        else if (name == "tau_second") tau_second = value;
        else if (name == "tau_second_trim") tau_second_trim = value;
        else if (name == "trip") trip = value;
        else if (name == "arm_threshold") arm_threshold = value;
        else if (name == "arm_delay") arm_delay = value;
        else if (name == "arm_width") arm_width = value;
        else if (name == "tau_arm") tau_arm = value;
        else if (name == "clear_delay") clear_delay = value;
        else $fatal(1, "lm_rx_model: unknown scalar %s", name);
      end else if (kind == "vector") begin
        read_values(fd, 2, AXIS, count);
        for (int k = 0; k < count; k++) begin
          if (name == "tia_in") tia_in[k] = buffer[k];
          else if (name == "tia_out") tia_out[k] = buffer[k];
          else if (name == "first_in") first_in[k] = buffer[k];
          else if (name == "first_out") first_out[k] = buffer[k];
          else if (name == "second_in") second_in[k] = buffer[k];
          else if (name == "second_out") second_out[k] = buffer[k];
          else if (name == "depth") depth_axis[k] = buffer[k];
          else if (name == "slope") slope_axis[k] = buffer[k];
          else if (name == "dac") dac[k] = buffer[k];
          else $fatal(1, "lm_rx_model: unknown vector %s", name);
        end
        if (name == "tia_in") n_in = count;
        else if (name == "tia_out") n_out = count;
        else if (name == "first_in") n_first = count;
        else if (name == "first_out") begin
          if (count != n_first) $fatal(1, "lm_rx_model: first_out against first_in");
        end
        else if (name == "second_in") n_second = count;
        else if (name == "second_out") begin
          if (count != n_second) $fatal(1, "lm_rx_model: second_out against second_in");
        end
        else if (name == "depth") n_depth = count;
        else if (name == "slope") n_slope = count;
        else if (name == "dac") begin
          if (count != 32) $fatal(1, "lm_rx_model: the DAC needs 32 codes");
        end
      end else if (kind == "grid") begin
        read_values(fd, 4, GRID, count);
        for (int k = 0; k < count; k++) begin
          if (name == "tia_q") tia_q[k] = buffer[k];
          else if (name == "tia_p") tia_p[k] = buffer[k];
          else if (name == "delay") delay_table[k] = buffer[k];
          else $fatal(1, "lm_rx_model: unknown grid %s", name);
        end
        if ((name == "delay" && count != n_depth * n_slope) || (name != "delay" && count != n_in * n_out))
          $fatal(1, "lm_rx_model: grid %s does not fit its axes", name);
      end else begin
        $fatal(1, "lm_rx_model: unknown entry %s", kind);
      end
    end
    $fclose(fd);
    if (found != (trim_only ? TRIM_ENTRIES : ENTRIES))
      $fatal(1, "lm_rx_model: %s holds %0d entries, not %0d", path, found, trim_only ? TRIM_ENTRIES : ENTRIES);
  endtask

  // TRIM LOGIC
  logic settle;

  lm_trim logic_block (
      .clk(clk),
      .rst_n(rst_n),
      .trim(trim),
      .load(load),
      .code_in(code_in),
      .stop(stop),
      .code(code),
      .done(done),
      .settle(settle)
  );

  // STATE
  // Input network and TIA in V and A, post-amplifier output differences in V.
  real v_in, v_out, v_drive, i_shunt, v_block, v_ref_low;
  real first, second, baseline;
  real minv[4];  // inverse of the capacitance matrix of in and out
  real now_s;  // time in s
  real quiet_since;

  function automatic real ref_level(input real out_level, input real low);
    return low + ref_feedthrough * (out_level - low);
  endfunction

  function automatic real chain_input(input real out_level, input real ref_now);
    return out_level - ref_now + offset + dac[code] - dac[16];
  endfunction

  // Derivatives of the input network at probe: in, out, drive, shunt current, block and ref
  // low-pass.
  real probe[6], derivative[6];

  task automatic network(input real current);
    real q, p, into_in;
    tia_currents(probe[0], probe[2], probe[1], q, p);
    into_in = current - probe[3] - q;
    derivative[0] = minv[0] * into_in + minv[1] * p;
    derivative[1] = minv[2] * into_in + minv[3] * p;
    derivative[2] = (probe[0] - probe[2]) / tau_drive;
    derivative[3] = (probe[0] - probe[4] - R_SHUNT * probe[3]) / L_SHUNT;
    derivative[4] = probe[3] / C_BLOCK;
    derivative[5] = (probe[1] - probe[5]) / tau_ref;
  endtask

  // COMPARATOR AND GATE
  real last_second;
  real depth;  // deepest level since the last rising crossing
  bit  latched;
  bit  blocked;
  bit  cmp;
  bit  firing;

  // In trim mode stop follows the comparator; otherwise the first rising crossing while arm is
  // high sets the latch, unless the comparator was already high when arm rose.
  bit following;

  task automatic compare(input real step);
    real level = second - trip;
    real previous = last_second - trip;
    real crossing, rate;
    if (level < -depth) depth = -level;

    if (trim) begin
      if (level > 0.0 && !following) stop <= #(stop_delay(depth, 1e9) * 1e9) 1'b1;
      if (level <= 0.0 && following) stop <= #(1.0) 1'b0;
      following = (level > 0.0);
    end else if (previous <= 0.0 && level > 0.0) begin
      crossing = now_s - step * level / (level - previous);
      rate = (level - previous) / step;
      if (arm && !latched && !blocked) begin
        latched = 1'b1;
        stop <= #((crossing - now_s + stop_delay(depth, rate)) * 1e9) 1'b1;
      end
      depth = 0.0;
    end
    cmp = (level > 0.0);
  endtask

  always @(negedge trim) begin
    following = 1'b0;
    stop = 1'b0;
  end

  // arm fires on the first lobe through its coupling, holds for its width, and stop is
  // cleared when it falls.
  task automatic arming(input real step);
    baseline += (second - baseline) * (1.0 - $exp(-step / tau_arm));
    if (!arm && !firing && !trim && second - baseline < -arm_threshold) begin
      firing = 1'b1;
      arm <= #(arm_delay * 1e9) 1'b1;
    end
  endtask

  always @(posedge arm) begin
    blocked = cmp;
    latched = 1'b0;
    #(arm_width * 1e9) arm = 1'b0;
    firing = 1'b0;
    blocked = 1'b0;
    latched = 1'b0;
    #(clear_delay * 1e9) if (!trim) stop = 1'b0;
  end

  // SIMULATION LOOP
  initial begin
    string path;
    real offset_mv;
    real state[6];
    real determinant, step, x, target;
    real current;
    if (!$value$plusargs("lm_rx_params=%s", path)) $fatal(1, "lm_rx_model: +lm_rx_params= is not given");
    if ($value$plusargs("lm_rx_offset_mv=%g", offset_mv)) offset = 1e-3 * offset_mv;
    trim_only = $test$plusargs("lm_rx_trim_only");
    read_parameters(path);

    if (!trim_only) begin
      determinant = (CAPD + c_in + c_miller) * (c_out + c_miller) - c_miller * c_miller;
      minv[0] = (c_out + c_miller) / determinant;
      minv[1] = c_miller / determinant;
      minv[2] = c_miller / determinant;
      minv[3] = (CAPD + c_in + c_miller) / determinant;
    end

    v_in = rest_in;
    v_out = rest_out;
    v_drive = rest_in;
    i_shunt = 0.0;
    v_block = rest_in;
    v_ref_low = rest_out;
    x = chain_input(v_out, ref_level(v_out, v_ref_low));
    first = first_curve(x);
    second = second_curve(first);
    baseline = second;
    last_second = second;
    depth = 0.0;
    stop = 1'b0;
    arm = 1'b0;
    latched = 1'b0;
    blocked = 1'b0;
    firing = 1'b0;
    following = 1'b0;
    quiet_since = 0.0;
    now_s = 0.0;

    forever begin
      current = in;
      if (trim_only && current != 0.0) $fatal(1, "lm_rx_model: an input current in a trim-only run");
      if (current != 0.0) quiet_since = now_s;
      step = (settle || now_s - quiet_since > 50e-9) ? STEP_QUIET : STEP_FINE;

      // INPUT NETWORK
      // Midpoint rule at the fine step; at rest the network is held, and while settle is
      // high the switch across RF holds it at its rest level.
      if (settle) begin
        v_in = rest_in;
        v_out = rest_out;
        v_drive = rest_in;
        i_shunt = 0.0;
        v_block = rest_in;
        v_ref_low = rest_out;
      end else if (step == STEP_FINE) begin
        state[0] = v_in;
        state[1] = v_out;
        state[2] = v_drive;
        state[3] = i_shunt;
        state[4] = v_block;
        state[5] = v_ref_low;
        for (int k = 0; k < 6; k++) probe[k] = state[k];
        network(current);
        for (int k = 0; k < 6; k++) probe[k] = state[k] + 0.5 * step * derivative[k];
        network(current);
        v_in += step * derivative[0];
        v_out += step * derivative[1];
        v_drive += step * derivative[2];
        i_shunt += step * derivative[3];
        v_block += step * derivative[4];
        v_ref_low += step * derivative[5];
      end

      // POST-AMPLIFIERS
      x = chain_input(v_out, ref_level(v_out, v_ref_low));
      target = first_curve(x);
      first += (target - first) * (1.0 - $exp(-step / tau_first));
      target = second_curve(first);
      second += (target - second) * (1.0 - $exp(-step / (trim ? tau_second_trim : tau_second)));

      // DISCRIMINATOR
      compare(step);
      if (!trim_only) arming(step);
      last_second = second;

      #(step * 1e9);
      now_s += step;
    end
  end

endmodule
