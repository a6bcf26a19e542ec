// Ledtrim PFD and charge pump model

`timescale 1ns / 1fs

module ledtrim_pump #(
    parameter string PARAMETERS = "pump.par"
) (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       pfd_en,
    input  logic       pump,
    input  logic       cal,
    input  logic [3:0] trim,
    input  logic [1:0] offset,
    input  real        vout,
    output logic       up,
    output logic       dn,
    output real        charge,
    output int         cycles
);

  localparam int MAX_POINTS = 256;

  // DC currents against OUT at the table's code with CAL low
  real volts[MAX_POINTS];
  real up_table[MAX_POINTS];
  real dn_table[MAX_POINTS];
  int  points = 0;
  real code_table = -1.0;
  real lsb, cal_step;

  // PFD delays from a clock edge to the branch switch
  real t_clk_up = -1.0, t_clk_dn = -1.0;

  // On-time shift of each branch against phase error, as the leading and the lagging branch
  real shift_up_lead_size, shift_up_lead_tau = -1.0, shift_up_lead_slope;
  real shift_up_lag_size, shift_up_lag_tau = -1.0, shift_up_lag_slope;
  real shift_dn_lead_size, shift_dn_lead_tau = -1.0, shift_dn_lead_slope;
  real shift_dn_lag_size, shift_dn_lag_tau = -1.0, shift_dn_lag_slope;

  // Branch charge against on-time at VDD/2 and the table's code
  real width_up = -1.0, charge_up, gain_up, excess_up, tau_up = -1.0, carry_up, level_up = 0.0;
  real width_dn = -1.0, charge_dn, gain_dn, excess_dn, tau_dn = -1.0, carry_dn, level_dn = 0.0;

  // Zero-phase charge at VDD/2 and the part of it that the branch charges leave out
  real zero_charge = 0.0, q_static;

  // DN slices of each offset setting, as a fraction of the DN current
  real offset_ratio[1:3];
  bit  has_ratio[1:3] = '{1'b0, 1'b0, 1'b0};

  // Cycle state
  real  up_on, dn_on, up_off, dn_off, pulse_start, ref_edge, div_edge;
  real  carry_in = 0.0;
  logic up_set = 1'b0, dn_set = 1'b0, forced = 1'b0;

  initial begin
    charge = 0.0;
    cycles = 0;
    up = 1'b0;
    dn = 1'b0;
    read_parameters();
    q_static = zero_charge - (charge_up - charge_dn);
  end

  // Parameter file, one name and value a line, DC rows as dc V I_UP I_DN
  task automatic read_parameters();
    int    fd, count;
    string line, key;
    real   value, first, second;
    fd = $fopen(PARAMETERS, "r");
    if (fd == 0) $fatal(1, "ledtrim_pump: cannot open %s", PARAMETERS);
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s", key);
      if (key == "dc") begin
        count = $sscanf(line, "%s %f %f %f", key, value, first, second);
        if (count != 4 || points == MAX_POINTS) $fatal(1, "ledtrim_pump: bad dc row in %s: %s", PARAMETERS, line);
        volts[points] = value;
        up_table[points] = first;
        dn_table[points] = second;
        points++;
      end else begin
        count = $sscanf(line, "%s %f", key, value);
        if (count != 2) $fatal(1, "ledtrim_pump: no value in %s: %s", PARAMETERS, line);
        if (key == "vdd") begin end
        else if (key == "code") code_table = value;
        else if (key == "lsb") lsb = value;
        else if (key == "cal_step") cal_step = value;
        else if (key == "t_clk_up") t_clk_up = value;
        else if (key == "t_clk_dn") t_clk_dn = value;
        else if (key == "offset") zero_charge = value;
        else if (key == "offset_ratio_1") begin offset_ratio[1] = value; has_ratio[1] = 1'b1; end
        else if (key == "offset_ratio_2") begin offset_ratio[2] = value; has_ratio[2] = 1'b1; end
        else if (key == "offset_ratio_3") begin offset_ratio[3] = value; has_ratio[3] = 1'b1; end
        else if (key == "shift_up_lead_size") shift_up_lead_size = value;
        else if (key == "shift_up_lead_tau") shift_up_lead_tau = value;
        else if (key == "shift_up_lead_slope") shift_up_lead_slope = value;
        else if (key == "shift_up_lag_size") shift_up_lag_size = value;
        else if (key == "shift_up_lag_tau") shift_up_lag_tau = value;
        else if (key == "shift_up_lag_slope") shift_up_lag_slope = value;
        else if (key == "shift_dn_lead_size") shift_dn_lead_size = value;
        else if (key == "shift_dn_lead_tau") shift_dn_lead_tau = value;
        else if (key == "shift_dn_lead_slope") shift_dn_lead_slope = value;
        else if (key == "shift_dn_lag_size") shift_dn_lag_size = value;
        else if (key == "shift_dn_lag_tau") shift_dn_lag_tau = value;
        else if (key == "shift_dn_lag_slope") shift_dn_lag_slope = value;
        else if (key == "width_up") width_up = value;
        else if (key == "charge_up") charge_up = value;
        else if (key == "gain_up") gain_up = value;
        else if (key == "excess_up") excess_up = value;
        else if (key == "tau_up") tau_up = value;
        else if (key == "carry_up") carry_up = value;
        else if (key == "level_up") level_up = value;
        else if (key == "width_dn") width_dn = value;
        else if (key == "charge_dn") charge_dn = value;
        else if (key == "gain_dn") gain_dn = value;
        else if (key == "excess_dn") excess_dn = value;
        else if (key == "tau_dn") tau_dn = value;
        else if (key == "carry_dn") carry_dn = value;
        else if (key == "level_dn") level_dn = value;
        else $fatal(1, "ledtrim_pump: unknown parameter %s in %s", key, PARAMETERS);
      end
    end
    $fclose(fd);
    for (int i = 2; i < points; i++)
      if ((volts[i] - volts[i - 1]) - (volts[1] - volts[0]) > 1e-9 || (volts[i] - volts[i - 1]) - (volts[1] - volts[0]) < -1e-9)
        $fatal(1, "ledtrim_pump: the DC rows of %s are not evenly spaced", PARAMETERS);
    if (points < 2 || code_table < 0.0 || t_clk_up < 0.0 || t_clk_dn < 0.0 || width_up <= 0.0 || width_dn <= 0.0
        || tau_up <= 0.0 || tau_dn <= 0.0 || level_up <= 0.0 || level_dn <= 0.0
        || shift_up_lead_tau <= 0.0 || shift_up_lag_tau <= 0.0 || shift_dn_lead_tau <= 0.0 || shift_dn_lag_tau <= 0.0)
      $fatal(1, "ledtrim_pump: %s lacks a parameter", PARAMETERS);

    // Take the offset ratios all together or not at all
    // A file from a run without the offset setting has none, and then only setting 00 runs.
    if ((has_ratio[1] || has_ratio[2] || has_ratio[3]) && !(has_ratio[1] && has_ratio[2] && has_ratio[3]))
      $fatal(1, "ledtrim_pump: %s lacks an offset ratio", PARAMETERS);
  endtask

  // DC current of a branch at V, linear on the table's even grid and held at the ends
  function automatic real table_current(input logic is_up, input real v);
    int  i;
    real step, fraction;
    if (v <= volts[0]) return is_up ? up_table[0] : dn_table[0];
    if (v >= volts[points - 1]) return is_up ? up_table[points - 1] : dn_table[points - 1];
    step = volts[1] - volts[0];
    i = $rtoi((v - volts[0]) / step);
    if (i > points - 2) i = points - 2;
    fraction = (v - volts[i]) / step;
    if (is_up) return up_table[i] + (up_table[i + 1] - up_table[i]) * fraction;
    return dn_table[i] + (dn_table[i + 1] - dn_table[i]) * fraction;
  endfunction

  // Scale of each branch against VDD/2: the DAC and the CAL slice move UP
  function automatic real up_scale(input real v);
    return (table_current(1'b1, v) + lsb * ($itor(trim) - code_table) + (cal ? cal_step : 0.0)) / level_up;
  endfunction

  function automatic real dn_scale(input real v);
    return table_current(1'b0, v) / level_dn;
  endfunction

  // The offset slices conduct with the DN switch, and only while CAL is low
  function automatic real dn_offset();
    if (cal || offset == 2'b00) return 1.0;
    if (!has_ratio[offset])
      $fatal(1, "ledtrim_pump: offset setting %0d needs offset_ratio_%0d in %s", offset, offset, PARAMETERS);
    return 1.0 + offset_ratio[offset];
  endfunction

  // F(W) = F0 + I (W - W0) + A tau (1 - e^(-(W - W0) / tau)), the charge of a branch on for W
  function automatic real branch_charge(input real width, input real width0, input real charge0, input real gain,
                                        input real excess, input real tau);
    real extra;
    extra = width - width0;
    return charge0 + gain * extra + excess * tau * (1.0 - $exp(-extra / tau));
  endfunction

  // Net charge of a finished cycle
  // F(W) is the charge inside the cycle's own window, so the carry of its on-time beyond W0 goes to the
  // next cycle alone. CAL and OFFSET count as they stand when the cycle finishes.
  task automatic finish_cycle(input real up_width, input real dn_width, input logic locked);
    real s_up, s_dn, q_up, q_dn, carry_out;
    s_up = up_scale(vout);
    s_dn = dn_scale(vout) * dn_offset();
    q_up = s_up * branch_charge(up_width, width_up, charge_up, gain_up, excess_up, tau_up);
    q_dn = s_dn * branch_charge(dn_width, width_dn, charge_dn, gain_dn, excess_dn, tau_dn);
    carry_out = s_up * carry_up * (up_width - width_up) - s_dn * carry_dn * (dn_width - width_dn);
    charge = q_up - q_dn + carry_in + (locked ? q_static : 0.0);
    carry_in = carry_out;
    cycles++;
  endtask

  // s(d) = -S (1 - e^(-|d| / tau)) + k |d|, the change of a branch's on-time beyond the phase error itself
  function automatic real shift(input real error, input real size, input real tau, input real slope);
    real magnitude;
    magnitude = error < 0.0 ? -error : error;
    return -size * (1.0 - $exp(-magnitude / tau)) + slope * magnitude;
  endfunction

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  // Phase detector
  always @(posedge ref_clk) begin
    if (pfd_en && !up_set) begin
      up_set = 1'b1;
      ref_edge = now();
      up_on = now() + t_clk_up;
      up <= #(t_clk_up * 1e9) 1'b1;
      if (dn_set) reset_both(now());
    end else if (!pfd_en && pump) begin
      forced = 1'b1;
      pulse_start = now();
      up <= #(t_clk_up * 1e9) 1'b1;
      dn <= #(t_clk_dn * 1e9) 1'b1;
    end
  end

  always @(posedge div_clk) begin
    if (pfd_en && !dn_set) begin
      dn_set = 1'b1;
      div_edge = now();
      dn_on = now() + t_clk_dn;
      dn <= #(t_clk_dn * 1e9) 1'b1;
      if (up_set) reset_both(now());
    end
  end

  // Reset W0 after the later edge, each branch shifted by the phase error; the cycle's charge is known once both are off
  task automatic reset_both(input real later);
    real error;
    error = div_edge - ref_edge;
    up_off = later + t_clk_up + width_up
           + (error >= 0.0 ? shift(error, shift_up_lead_size, shift_up_lead_tau, shift_up_lead_slope)
                           : shift(error, shift_up_lag_size, shift_up_lag_tau, shift_up_lag_slope));
    dn_off = later + t_clk_dn + width_dn
           + (error <= 0.0 ? shift(error, shift_dn_lead_size, shift_dn_lead_tau, shift_dn_lead_slope)
                           : shift(error, shift_dn_lag_size, shift_dn_lag_tau, shift_dn_lag_slope));
    up <= #((up_off - now()) * 1e9) 1'b0;
    dn <= #((dn_off - now()) * 1e9) 1'b0;
    #(((up_off > dn_off ? up_off : dn_off) - now()) * 1e9);
    up_set = 1'b0;
    dn_set = 1'b0;
    finish_cycle(up_off - up_on, dn_off - dn_on, 1'b1);
  endtask

  // Forced pulses: both branches on while REF is high with PUMP
  always @(negedge ref_clk) begin
    if (forced) begin
      forced = 1'b0;
      up <= #(t_clk_up * 1e9) 1'b0;
      dn <= #(t_clk_dn * 1e9) 1'b0;
      finish_cycle(now() - pulse_start, now() - pulse_start, 1'b0);
    end
  end

endmodule
