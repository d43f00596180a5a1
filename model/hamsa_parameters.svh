// the model's parameters, with typical defaults; a testbench passes them on by HAMSA_PARAMETER_MAP
`define HAMSA_PARAMETERS(step_ps) \
    parameter real gain = 0.99955, \
    parameter real offset_mv = 0.25, \
    parameter real trim_step_mv = 0.5, \
    parameter real slew_rise_v_per_us = 180.0, \
    parameter real slew_fall_v_per_us = 180.0, \
    parameter real crossover_mhz = 150.0, \
    parameter real phase_margin_deg = 72.0, \
    parameter real delay_ns = 1.5, \
    parameter real time_step_ps = step_ps

`define HAMSA_PARAMETER_MAP \
    .gain(gain), .offset_mv(offset_mv), .trim_step_mv(trim_step_mv), \
    .slew_rise_v_per_us(slew_rise_v_per_us), .slew_fall_v_per_us(slew_fall_v_per_us), \
    .crossover_mhz(crossover_mhz), .phase_margin_deg(phase_margin_deg), \
    .delay_ns(delay_ns), .time_step_ps(time_step_ps)
