// NEVA-BIAS pump real-number model

module neva_pump
  import neva_pump_pkg::*;
#(
  parameter int STAGES = 5,
  parameter int CYCLE_SLOTS = 1024
) (
  input  logic clk,
  input  logic rst,

  // supply, clock and ladder
  input  real  vdd,
  input  real  t_half,
  input  real  c_fly,
  input  real  alpha_t,
  input  real  c_out,
  input  real  r_load,
  input  curve_t vt_current,
  input  curve_t vt_drop,
  input  real  vt_offset,
  input  real  v_start,
  input  real  c_load,

  // comparator and clock gate
  input  real  trip_up,
  input  real  trip_down,
  input  real  delay_off,
  input  real  delay_on,
  input  real  t_wake,
  input  real  i_comp_on,
  input  real  i_comp_off,

  // driver and clock generator energy a cycle
  input  real  e_cycle,

  // start-up figures
  input  real  v_target,
  output logic reached,
  output real  t_reached,
  output real  e_load,
  output real  e_pump,
  output real  e_drive,
  output real  e_comp,

  // limit cycle over the last whole cycles
  input  int   cycles,
  output real  vout_mean,
  output real  ripple_pp,
  output int   cycle_count,

  output real  vout,
  output real  time_now,
  output logic enable
);

  localparam int OUT = STAGES + 1;

  typedef enum logic [1:0] {POWER_DOWN, PHASE1, PHASE2} phase_t;

  // Node 0 is VDD, 1 to STAGES the flyer tops, OUT the output
  real    node [0:OUT];
  phase_t phase;
  logic   comp_state;
  logic   comp_previous;
  real    comp_changed;

  real    sum_pump, sum_drive, sum_comp, integral;
  real    cycle_time [0:CYCLE_SLOTS-1];
  real    cycle_integral [0:CYCLE_SLOTS-1];
  real    cycle_high [0:CYCLE_SLOTS-1];
  real    cycle_low [0:CYCLE_SLOTS-1];
  logic   enable_before;
  int     tick;

  function automatic real node_cap(int index);
    return (index == OUT) ? c_out : c_fly * (1.0 + alpha_t);
  endfunction

  // Charge moved by one diode until its drop is V_T at the stage current q / T
  function automatic real diode_charge(real upper, real lower, real c_upper, real c_lower, logic from_supply);
    real conductance;
    conductance = 1.0 / c_lower;
    if (!from_supply) conductance = conductance + 1.0 / c_upper;
    return shared_charge(upper - lower, conductance, 2.0 * t_half, vt_current, vt_drop, vt_offset);
  endfunction

  // Comparator output as the clock gate sees it, after the delay of its last change
  function automatic logic enable_at(real when, logic state, logic previous, real changed);
    real delay;
    if (when < t_wake) return 1'b0;
    delay = state ? delay_on : delay_off;
    return (when >= changed + delay) ? state : previous;
  endfunction

  function automatic real mean_over(int last);
    int first;
    first = last - cycles;
    return (cycle_integral[last % CYCLE_SLOTS] - cycle_integral[first % CYCLE_SLOTS])
           / (cycle_time[last % CYCLE_SLOTS] - cycle_time[first % CYCLE_SLOTS]);
  endfunction

  function automatic real ripple_over(int last);
    real high, low;
    high = cycle_high[(last - cycles) % CYCLE_SLOTS];
    low = cycle_low[(last - cycles) % CYCLE_SLOTS];
    for (int k = last - cycles + 1; k < last; k++) begin
      if (cycle_high[k % CYCLE_SLOTS] > high) high = cycle_high[k % CYCLE_SLOTS];
      if (cycle_low[k % CYCLE_SLOTS] < low) low = cycle_low[k % CYCLE_SLOTS];
    end
    return high - low;
  endfunction

  assign vout = node[OUT];

  always_ff @(posedge clk) begin
    real step, charge, v_before, v_after, v_end, decay, fraction, when;
    real rising [1:STAGES];
    logic clock_high, enable_now, enable_next;
    logic [$clog2(CYCLE_SLOTS)-1:0] slot;

    if (rst) begin
      // Power-down state: each diode holds its zero-current drop from VDD, output held at v_start
      node[0] <= vdd;
      for (int i = 1; i <= STAGES; i++)
        node[i] <= (vdd - i * vt_curve(0.0, vt_current, vt_drop, vt_offset) > 0.0)
                   ? vdd - i * vt_curve(0.0, vt_current, vt_drop, vt_offset) : 0.0;
      node[OUT] <= v_start;
      phase <= POWER_DOWN;
      comp_state <= 1'b1;
      comp_previous <= 1'b0;
      comp_changed <= t_wake - delay_on;
      time_now <= 0.0;
      sum_pump <= 0.0;
      sum_drive <= 0.0;
      sum_comp <= 0.0;
      integral <= 0.0;
      reached <= 1'b0;
      t_reached <= 0.0;
      e_load <= 0.0;
      e_pump <= 0.0;
      e_drive <= 0.0;
      e_comp <= 0.0;
      cycle_count <= 0;
      tick <= 0;
      enable <= 1'b0;
      enable_before <= 1'b0;
    end else begin
      real v [0:OUT];
      real pump, drive;
      phase_t next_phase;
      logic state, previous;
      real changed;

      for (int i = 0; i <= OUT; i++) v[i] = node[i];
      state = comp_state;
      previous = comp_previous;
      changed = comp_changed;
      pump = 0.0;
      drive = 0.0;
      step = vdd / (1.0 + alpha_t);

      // CLK rises on even ticks; the gate latches EN there and keeps P1 otherwise
      clock_high = (tick % 2) == 0;
      enable_now = enable_at(time_now, state, previous, changed);
      next_phase = phase;
      if (phase == POWER_DOWN) next_phase = PHASE1;
      else if (clock_high && enable_now) next_phase = PHASE2;
      else if (!clock_high) next_phase = PHASE1;

      for (int i = 1; i <= STAGES; i++) rising[i] = 0.0;
      v_before = v[OUT];

      // Move the flyer bottoms
      if (next_phase != phase) begin
        for (int i = 1; i <= STAGES; i++) begin
          if ((i % 2 == 1) == (next_phase == PHASE1)) begin
            rising[i] = v[i];
            v[i] = v[i] + step;
          end else if (phase != POWER_DOWN) begin
            v[i] = v[i] - step;
          end
        end

        // Share charge through every forward diode of this phase
        for (int i = 0; i <= STAGES; i++) begin
          if ((i % 2 == 1) == (next_phase == PHASE1)) begin
            charge = diode_charge(v[i], v[i + 1], node_cap(i), node_cap(i + 1), i == 0);
            if (i == 0) pump = pump + vdd * charge;
            else v[i] = v[i] - charge / node_cap(i);
            v[i + 1] = v[i + 1] + charge / node_cap(i + 1);
          end
        end

        // Driver energy for each rising bottom plate, over its whole half period
        for (int i = 1; i <= STAGES; i++)
          if ((i % 2 == 1) == (next_phase == PHASE1))
            pump = pump + vdd * c_fly * (vdd - (v[i] - rising[i]));
        if (next_phase == PHASE2) drive = e_cycle;
      end
      v_after = v[OUT];

      // Discharge the output through the load for the half period
      decay = $exp(-t_half / (r_load * c_out));
      v_end = v_after * decay;
      v[OUT] = v_end;

      // Follow the comparator, up at the step and down along the decay
      if (state && v_after > trip_up) begin
        previous = state;
        state = 1'b0;
        changed = time_now;
      end
      if (!state && v_end < trip_down) begin
        previous = state;
        state = 1'b1;
        changed = time_now + t_half * (v_after - trip_down) / (v_after - v_end);
      end

      // Take the start-up figures where the output crosses the target, within the transfer half period
      if (!reached && v_after >= v_target) begin
        fraction = (v_after > v_before) ? (v_target - v_before) / (v_after - v_before) : 0.0;
        reached <= 1'b1;
        t_reached <= time_now + fraction * t_half;
        e_load <= 0.5 * c_load * (v_target * v_target - v_start * v_start);
        e_pump <= sum_pump + fraction * pump;
        e_drive <= sum_drive + fraction * drive;
        e_comp <= sum_comp + vdd * (state ? i_comp_on : i_comp_off) * fraction * t_half;
      end

      // Widen the open limit cycle, then open a new one where the gate's EN rises
      if (cycle_count > 0) begin
        slot = $bits(slot)'((cycle_count - 1) % CYCLE_SLOTS);
        if (v_after > cycle_high[slot]) cycle_high[slot] <= v_after;
        if (v_end < cycle_low[slot]) cycle_low[slot] <= v_end;
      end
      when = time_now + t_half;
      enable_next = enable_at(when, state, previous, changed);
      if (enable_next && !enable_before && tick > 0) begin
        slot = $bits(slot)'(cycle_count % CYCLE_SLOTS);
        cycle_time[slot] <= when;
        cycle_integral[slot] <= integral + 0.5 * (v_after + v_end) * t_half;
        cycle_high[slot] <= v_end;
        cycle_low[slot] <= v_end;
        cycle_count <= cycle_count + 1;
      end
      enable_before <= enable_next;

      for (int i = 0; i <= OUT; i++) node[i] <= v[i];
      phase <= next_phase;
      comp_state <= state;
      comp_previous <= previous;
      comp_changed <= changed;
      sum_pump <= sum_pump + pump;
      sum_drive <= sum_drive + drive;
      sum_comp <= sum_comp + vdd * (state ? i_comp_on : i_comp_off) * t_half;
      integral <= integral + 0.5 * (v_after + v_end) * t_half;
      time_now <= time_now + t_half;
      tick <= tick + 1;
      enable <= enable_now;
    end
  end

  // Limit-cycle figures once enough whole cycles have closed
  always_comb begin
    if (cycle_count > cycles) begin
      vout_mean = mean_over(cycle_count - 1);
      ripple_pp = ripple_over(cycle_count - 1);
    end else begin
      vout_mean = 0.0;
      ripple_pp = 0.0;
    end
  end

endmodule
