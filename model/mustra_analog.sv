`timescale 1ps/1fs

module mustra_analog (
  input  logic chg,
  input  logic dis,
  input  logic rstc,
  output logic comp
);

  // Units are V, ps, uA and pF, so that a current over a capacitance is in V/us.
  localparam real V_PER_PS = 1.0e-6;
  localparam real RESOLUTION_PS = 1.0e-3;

  localparam int FAST = 0;
  localparam int SLOW = 1;
  localparam int CHARGE_C = 2;
  localparam int DISCHARGE_C = 3;
  localparam int RISE_DELAY = 4;
  localparam int FALL_DELAY = 5;
  localparam int END_STEP = 6;
  localparam int TABLES = 7;
  localparam int MAX_POINTS = 64;

  // parameters
  real vstart;
  real reset_ohm;
  real offset_v;
  real hysteresis_v;
  real fast_on_ps, fast_off_ps, slow_on_ps, slow_off_ps, reset_on_ps, reset_off_ps;
  real fast_on_step_v;
  real table_x[TABLES][MAX_POINTS];
  real table_y[TABLES][MAX_POINTS];
  int  table_size[TABLES];

  // cap and the switches that feed it
  real  voltage;
  real  updated_ps = 0.0;
  logic fast_on = 1'b0;
  logic slow_on = 1'b0;
  logic reset_on = 1'b1;
  real  charge_start_ps = 0.0;

  // comparator: the side of its thresholds that the input last crossed to
  logic above;

  // pending events, at -1 when none
  real  fast_at_ps = -1.0, slow_at_ps = -1.0, reset_at_ps = -1.0;
  real  decision_at_ps = -1.0, output_at_ps = -1.0;
  logic fast_target, slow_target, reset_target, output_target;
  real  decision_target_v;
  bit   in_decision = 1'b0;
  bit   started = 1'b0;

  // parameter file

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_number(input string text);
    int position = 0;
    int digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin position++; digits++; end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin position++; digits++; end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin position++; digits++; end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic bit is_space(input byte character);
    // space, tab, line feed and carriage return
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  // Parsing state is kept in fixed module arrays, because Icarus mishandles queues of strings,
  // local queues and case on strings.
  localparam int NAMES = 23;
  localparam int MAX_WORDS = MAX_POINTS + 1;
  string words[MAX_WORDS];
  int    word_count;
  string names[NAMES] = '{
    "vstart_v", "reset_ohm", "comparator_offset_mv", "comparator_hysteresis_mv",
    "fast_on_ps", "fast_off_ps", "slow_on_ps", "slow_off_ps", "reset_on_ps", "reset_off_ps",
    "fast_on_step_mv", "current_v", "fast_ua", "slow_ua", "capacitance_v", "charge_pf",
    "discharge_pf", "comparator_rise_slope_mv_ns", "comparator_rise_delay_ns",
    "comparator_fall_slope_mv_ns", "comparator_fall_delay_ns", "end_charge_ns", "end_step_mv"};
  bit    seen[NAMES];
  real   values[MAX_POINTS];

  task automatic split_line(input string line);
    int first = -1;
    word_count = 0;
    for (int position = 0; position <= line.len(); position++)
      if (position == line.len() || is_space(line[position])) begin
        if (first >= 0) begin
          if (word_count == MAX_WORDS) $fatal(1, "model parameters: a line has more than %0d words", MAX_WORDS);
          words[word_count] = line.substr(first, position - 1);
          word_count++;
        end
        first = -1;
      end else if (first < 0) begin
        first = position;
      end
  endtask

  // where a name's values go, with the scale to the units above
  task automatic describe(input int name, output int table_index, output bit is_y, output real scale);
    table_index = -1;
    is_y = 1'b0;
    scale = 1.0;
    case (name)
      2, 3, 10: scale = 1.0e-3;
      11: table_index = FAST;
      12: begin table_index = FAST; is_y = 1'b1; end
      13: begin table_index = SLOW; is_y = 1'b1; end
      14: table_index = CHARGE_C;
      15: begin table_index = CHARGE_C; is_y = 1'b1; end
      16: begin table_index = DISCHARGE_C; is_y = 1'b1; end
      17: table_index = RISE_DELAY;
      18: begin table_index = RISE_DELAY; is_y = 1'b1; scale = 1.0e3; end
      19: table_index = FALL_DELAY;
      20: begin table_index = FALL_DELAY; is_y = 1'b1; scale = 1.0e3; end
      21: begin table_index = END_STEP; scale = 1.0e3; end
      22: begin table_index = END_STEP; is_y = 1'b1; scale = 1.0e-3; end
      default: ;
    endcase
  endtask

  task automatic read_parameters(input string path);
    int file, name, table_index, count, x_size[TABLES];
    bit is_y;
    real scale, value;
    string line, word;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
    foreach (x_size[index]) x_size[index] = -1;
    foreach (table_size[index]) table_size[index] = -1;
    foreach (seen[index]) seen[index] = 1'b0;

    while ($fgets(line, file) > 0) begin
      split_line(line);
      if (word_count == 0) continue;
      word = words[0];
      if (word[0] == "#") continue;
      name = -1;
      for (int index = 0; index < NAMES; index++) if (names[index] == word) name = index;
      if (name < 0) $fatal(1, "model parameters: unknown name %s in %s", word, path);
      if (seen[name]) $fatal(1, "model parameters: %s is given twice", word);
      seen[name] = 1'b1;
      describe(name, table_index, is_y, scale);

      count = word_count - 1;
      if (count == 0) $fatal(1, "model parameters: %s has no value", word);
      if (table_index < 0 && count != 1) $fatal(1, "model parameters: %s takes one value", word);
      for (int index = 0; index < count; index++) begin
        string text;
        text = words[index + 1];
        if (!is_number(text) || $sscanf(text, "%f", value) != 1)
          $fatal(1, "model parameters: %s of %s is not a number", text, word);
        values[index] = value * scale;
      end

      case (name)
        0: vstart = values[0];
        1: reset_ohm = values[0];
        2: offset_v = values[0];
        3: hysteresis_v = values[0];
        4: fast_on_ps = values[0];
        5: fast_off_ps = values[0];
        6: slow_on_ps = values[0];
        7: slow_off_ps = values[0];
        8: reset_on_ps = values[0];
        9: reset_off_ps = values[0];
        10: fast_on_step_v = values[0];
        // one column of voltages serves two tables
        11, 14: begin
          for (int index = 0; index < count; index++) begin
            table_x[table_index][index] = values[index];
            table_x[table_index + 1][index] = values[index];
          end
          x_size[table_index] = count;
          x_size[table_index + 1] = count;
        end
        default:
          if (is_y) begin
            for (int index = 0; index < count; index++) table_y[table_index][index] = values[index];
            table_size[table_index] = count;
          end else begin
            // slopes are looked up in log
            for (int index = 0; index < count; index++) begin
              if (table_index != END_STEP && values[index] <= 0.0)
                $fatal(1, "model parameters: %s must be positive", word);
              table_x[table_index][index] = (table_index == END_STEP) ? values[index] : $ln(values[index]);
            end
            x_size[table_index] = count;
          end
      endcase
    end
    $fclose(file);

    for (int index = 0; index < NAMES; index++)
      if (!seen[index]) $fatal(1, "model parameters: %s is missing from %s", names[index], path);
    for (int index = 0; index < TABLES; index++) begin
      if (x_size[index] != table_size[index])
        $fatal(1, "model parameters: a column of table %0d differs in length from its abscissa", index);
      for (int point = 1; point < table_size[index]; point++)
        if (!(table_x[index][point] > table_x[index][point - 1]))
          $fatal(1, "model parameters: the abscissa of table %0d does not rise", index);
    end
    for (int point = 0; point < table_size[CHARGE_C]; point++)
      if (table_y[CHARGE_C][point] <= 0.0 || table_y[DISCHARGE_C][point] <= 0.0)
        $fatal(1, "model parameters: a capacitance is not positive");
    if (reset_ohm <= 0.0) $fatal(1, "model parameters: reset_ohm is not positive");
    if (hysteresis_v < 0.0) $fatal(1, "model parameters: the hysteresis is negative");
  endtask

  // linear between points, held beyond the ends
  function automatic real lookup(input int index, input real point);
    int low = 0;
    int high = table_size[index] - 1;
    if (point <= table_x[index][0]) return table_y[index][0];
    if (point >= table_x[index][high]) return table_y[index][high];
    while (high - low > 1) begin
      int middle = (low + high) / 2;
      if (table_x[index][middle] <= point) low = middle;
      else high = middle;
    end
    return table_y[index][low] + (table_y[index][high] - table_y[index][low])
           * (point - table_x[index][low]) / (table_x[index][high] - table_x[index][low]);
  endfunction

  // equations
  //   charge:    dV/dt = I_F(V) / C_charge(V)
  //   discharge: dV/dt = -I_S(V) / C_discharge(V)
  //   reset:     V relaxes to VSTART with tau = R_on C
  // Between events V follows one of these, so each is solved once: the time to move between two
  // voltages is the integral of C / I over V, tabulated at load on a fine grid. The few
  // picoseconds in which two switches overlap use the slope at their start.

  // time of flight from the bottom of the grid (charge) or to it from the top (discharge), in ps
  localparam real GRID_V = 1.0e-3;
  localparam real FLOOR_FRACTION = 0.05;
  localparam int  GRID_POINTS = 2048;
  real grid_start_v;
  int  grid_size;
  real charge_flight[GRID_POINTS];
  real discharge_flight[GRID_POINTS];
  real discharge_floor_v;

  function automatic real current_of(input logic fast, input logic slow, input real v);
    return (fast ? lookup(FAST, v) : 0.0) - (slow ? lookup(SLOW, v) : 0.0);
  endfunction

  function automatic real capacitance_of(input logic fast, input real v);
    return lookup(fast ? CHARGE_C : DISCHARGE_C, v);
  endfunction

  task automatic tabulate();
    real last, next, v;
    grid_start_v = table_x[FAST][0];
    grid_size = $rtoi((table_x[FAST][table_size[FAST] - 1] - grid_start_v) / GRID_V + 0.5) + 1;
    if (grid_size > GRID_POINTS || grid_size < 2)
      $fatal(1, "model parameters: current_v must span 1 mV to %0d mV", GRID_POINTS - 1);

    // the slow sink loses its compliance near ground, where cap then stays
    discharge_floor_v = grid_start_v;
    for (int index = 0; index < grid_size; index++) begin
      v = grid_start_v + index * GRID_V;
      if (lookup(SLOW, v) < FLOOR_FRACTION * lookup(SLOW, grid_start_v + (grid_size - 1) * GRID_V))
        discharge_floor_v = v + GRID_V;
    end

    charge_flight[0] = 0.0;
    last = capacitance_of(1'b1, grid_start_v) / lookup(FAST, grid_start_v);
    for (int index = 1; index < grid_size; index++) begin
      v = grid_start_v + index * GRID_V;
      if (lookup(FAST, v) <= 0.0) $fatal(1, "model parameters: fast_ua must be positive");
      next = capacitance_of(1'b1, v) / lookup(FAST, v);
      charge_flight[index] = charge_flight[index - 1] + (last + next) / 2.0 * GRID_V / V_PER_PS;
      last = next;
    end

    discharge_flight[grid_size - 1] = 0.0;
    last = capacitance_of(1'b0, grid_start_v + (grid_size - 1) * GRID_V)
           / lookup(SLOW, grid_start_v + (grid_size - 1) * GRID_V);
    for (int index = grid_size - 2; index >= 0; index--) begin
      v = grid_start_v + index * GRID_V;
      next = (v < discharge_floor_v) ? last : capacitance_of(1'b0, v) / lookup(SLOW, v);
      discharge_flight[index] = discharge_flight[index + 1] + (last + next) / 2.0 * GRID_V / V_PER_PS;
      last = next;
    end
  endtask

  // flight time at v, carried on at the end slopes beyond the grid
  function automatic real flight(input logic charge, input real v);
    real position = (v - grid_start_v) / GRID_V;
    int index = $rtoi(position);
    if (position < 0.0) index = 0;
    if (index > grid_size - 2) index = grid_size - 2;
    if (charge)
      return charge_flight[index] + (charge_flight[index + 1] - charge_flight[index]) * (position - index);
    return discharge_flight[index] + (discharge_flight[index + 1] - discharge_flight[index]) * (position - index);
  endfunction

  // the voltage whose flight time is the given one
  function automatic real voltage_at(input logic charge, input real time_ps);
    int low = 0;
    int high = grid_size - 1;
    real low_time, high_time;
    if (charge) begin
      if (time_ps > charge_flight[high]) low = high - 1;
      else if (time_ps >= charge_flight[0])
        while (high - low > 1) begin
          int middle = (low + high) / 2;
          if (charge_flight[middle] <= time_ps) low = middle;
          else high = middle;
        end
      high = low + 1;
      low_time = charge_flight[low];
      high_time = charge_flight[high];
    end else begin
      if (time_ps > discharge_flight[0]) high = 1;
      else if (time_ps >= discharge_flight[grid_size - 1])
        while (high - low > 1) begin
          int middle = (low + high) / 2;
          if (discharge_flight[middle] >= time_ps) low = middle;
          else high = middle;
        end
      low = high - 1;
      low_time = discharge_flight[low];
      high_time = discharge_flight[high];
    end
    return grid_start_v + (low + (time_ps - low_time) / (high_time - low_time)) * GRID_V;
  endfunction

  // dV/dt in V/ps at v, with the switches as they stand
  function automatic real slope_at(input real v);
    real current = current_of(fast_on, slow_on, v);
    if (reset_on) current += (vstart - v) / reset_ohm * 1.0e6;
    return current / capacitance_of(fast_on, v) * V_PER_PS;
  endfunction

  // with the reset switch closed, the currents and C are taken at v: V relaxes to reset_final(v)
  function automatic real reset_tau_ps(input real v);
    return reset_ohm * capacitance_of(fast_on, v);
  endfunction

  function automatic real reset_final(input real v);
    return vstart + current_of(fast_on, slow_on, v) * 1.0e-6 * reset_ohm;
  endfunction

  function automatic real advance(input real v, input real span_ps);
    real v_final;
    if (span_ps <= 0.0) return v;
    if (reset_on) begin
      v_final = reset_final(v);
      return v_final + (v - v_final) * $exp(-span_ps / reset_tau_ps(v));
    end
    if (fast_on && slow_on) return v + slope_at(v) * span_ps;
    if (fast_on) return voltage_at(1'b1, flight(1'b1, v) + span_ps);
    if (slow_on) begin
      if (v <= discharge_floor_v) return v;
      v = voltage_at(1'b0, flight(1'b0, v) + span_ps);
      return v < discharge_floor_v ? discharge_floor_v : v;
    end
    return v;
  endfunction

  // time to reach target, or -1 if cap never gets there with the switches as they stand
  function automatic real time_to(input real v, input real target);
    real v_final, rate;
    if (target == v) return -1.0;
    if (reset_on) begin
      v_final = reset_final(v);
      if ((target - v) * (v_final - target) <= 0.0) return -1.0;
      return reset_tau_ps(v) * $ln((v - v_final) / (target - v_final));
    end
    if (fast_on && slow_on) begin
      rate = slope_at(v);
      return (target - v) * rate > 0.0 ? (target - v) / rate : -1.0;
    end
    if (fast_on) return target > v ? flight(1'b1, target) - flight(1'b1, v) : -1.0;
    if (slow_on) return (target < v && target > discharge_floor_v) ? flight(1'b0, target) - flight(1'b0, v) : -1.0;
    return -1.0;
  endfunction

  function automatic real up_threshold();
    return vstart + offset_v + hysteresis_v / 2.0;
  endfunction

  function automatic real down_threshold();
    return vstart + offset_v - hysteresis_v / 2.0;
  endfunction

  // cap's voltage at the present time, for benches
  function automatic real cap_voltage();
    return advance(voltage, $realtime - updated_ps);
  endfunction

  // comparator

  // after every change of the currents or of the voltage: when does the input next cross?
  task automatic predict();
    real target, wait_ps;
    decision_at_ps = -1.0;
    if (!above && voltage > up_threshold()) decide(1'b1);
    else if (above && voltage < down_threshold()) decide(1'b0);
    target = above ? down_threshold() : up_threshold();
    wait_ps = time_to(voltage, target);
    if (wait_ps >= 0.0) begin
      decision_at_ps = $realtime + wait_ps;
      decision_target_v = target;
    end
    if (!in_decision) disable decision_timer;
  endtask

  // the output follows a crossing after the delay at the input's slope, unless the input
  // crosses back first
  task automatic decide(input logic level);
    real rate, delay_ps;
    above = level;
    output_at_ps = -1.0;
    if (comp !== level) begin
      rate = slope_at(voltage) / V_PER_PS;
      rate = rate < 0.0 ? -rate : rate;
      delay_ps = lookup(level ? RISE_DELAY : FALL_DELAY, $ln(rate > 1.0e-9 ? rate : 1.0e-9));
      output_at_ps = $realtime + delay_ps;
      output_target = level;
    end
    disable output_timer;
  endtask

  always begin : decision_timer
    if (decision_at_ps < 0.0) @(posedge started);
    else if (decision_at_ps > $realtime + RESOLUTION_PS) #(decision_at_ps - $realtime);
    else begin
      in_decision = 1'b1;
      bring_up_to_date();
      voltage = decision_target_v;
      decide(!above);
      predict();
      in_decision = 1'b0;
    end
  end

  always begin : output_timer
    if (output_at_ps < 0.0) @(posedge started);
    else if (output_at_ps > $realtime + RESOLUTION_PS) #(output_at_ps - $realtime);
    else begin
      output_at_ps = -1.0;
      comp = output_target;
    end
  end

  // switches

  task automatic bring_up_to_date();
    voltage = advance(voltage, $realtime - updated_ps);
    updated_ps = $realtime;
  endtask

  always begin : fast_timer
    if (fast_at_ps < 0.0) @(posedge started);
    else if (fast_at_ps > $realtime + RESOLUTION_PS) #(fast_at_ps - $realtime);
    else begin
      fast_at_ps = -1.0;
      if (fast_on !== fast_target) begin
        bring_up_to_date();
        fast_on = fast_target;
        // the charge that the switches and dump's lag leave on cap
        if (fast_on) voltage += fast_on_step_v;
        else voltage += lookup(END_STEP, $realtime - fast_off_ps - charge_start_ps);
        predict();
      end
    end
  end

  always begin : slow_timer
    if (slow_at_ps < 0.0) @(posedge started);
    else if (slow_at_ps > $realtime + RESOLUTION_PS) #(slow_at_ps - $realtime);
    else begin
      slow_at_ps = -1.0;
      if (slow_on !== slow_target) begin
        bring_up_to_date();
        slow_on = slow_target;
        predict();
      end
    end
  end

  always begin : reset_timer
    if (reset_at_ps < 0.0) @(posedge started);
    else if (reset_at_ps > $realtime + RESOLUTION_PS) #(reset_at_ps - $realtime);
    else begin
      reset_at_ps = -1.0;
      if (reset_on !== reset_target) begin
        bring_up_to_date();
        reset_on = reset_target;
        predict();
      end
    end
  end

  // Each edge moves its switch after the drive's delay. An edge that comes back before then
  // replaces the pending one, so the switch stays where it was.
  always @(chg) begin
    wait (started);
    if (chg === 1'b1) charge_start_ps = $realtime;
    fast_target = chg === 1'b1;
    fast_at_ps = $realtime + (fast_target ? fast_on_ps : fast_off_ps);
    disable fast_timer;
  end

  always @(dis) begin
    wait (started);
    slow_target = dis === 1'b1;
    slow_at_ps = $realtime + (slow_target ? slow_on_ps : slow_off_ps);
    disable slow_timer;
  end

  // an unknown command holds cap at vstart, as the idle state does
  always @(rstc) begin
    wait (started);
    reset_target = rstc !== 1'b0;
    reset_at_ps = $realtime + (reset_target ? reset_on_ps : reset_off_ps);
    disable reset_timer;
  end

  initial begin
    string path;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model parameters: no +model_params=FILE");
    read_parameters(path);
    tabulate();
    voltage = vstart;
    fast_on = chg === 1'b1;
    slow_on = dis === 1'b1;
    reset_on = rstc !== 1'b0;
    above = up_threshold() < vstart;
    comp = above;
    started = 1'b1;
    predict();
  end

endmodule
