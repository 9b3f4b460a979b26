# Specification table of the spike row driver, read by retab. The rows, limits,
# units and corners equal signoff/driver.limits.toml; tests hold them equal.
kit: ihp-sg13g2
supply_v: 3.3

corners:
  - {name: tt_27, process: tt, vdd: 3.3, temp: 27}
  - {name: tt_m40, process: tt, vdd: 3.3, temp: -40}
  - {name: tt_85, process: tt, vdd: 3.3, temp: 85}
  - {name: ss_27, process: ss, vdd: 3.3, temp: 27, res: wcs, cap: wcs}
  - {name: ss_m40, process: ss, vdd: 3.3, temp: -40, res: wcs, cap: wcs}
  - {name: ss_85, process: ss, vdd: 3.3, temp: 85, res: wcs, cap: wcs}
  - {name: ff_27, process: ff, vdd: 3.3, temp: 27, res: bcs, cap: bcs}
  - {name: ff_m40, process: ff, vdd: 3.3, temp: -40, res: bcs, cap: bcs}
  - {name: ff_85, process: ff, vdd: 3.3, temp: 85, res: bcs, cap: bcs}

rows:
  charge_most: {figure: spike.charge_fc, cell: retab_driver, max: 1000, unit: fC, stretch: true}
  charge_least: {figure: spike.charge_fc, cell: retab_driver, min: 10, unit: fC, stretch: true}
  charge_window: {figure: spike.charge_fc, cell: retab_driver, min: 200, max: 400, unit: fC}
  pulse_width: {figure: spike.charge_change_pct, cell: retab_driver, max: 5, unit: "%"}
  first_last: {figure: spike.first_last_pct, cell: retab_driver, max: 5, unit: "%"}
  buffer_noise: {figure: noise.input_noise_uvrms, cell: retab_buffer, max: 150, unit: uVrms}
  buffer_offset: {figure: offset.offset_mv, cell: retab_buffer, max: 1.0, unit: mV, samples: 40, statistic: sigma, corners: [tt_27]}
  static_current: {figure: spike.static_ua, cell: retab_driver, max: 5, unit: uA, corners: [tt_27]}
  charge_mismatch: {figure: spike.charge_fc, cell: retab_driver, max: 0.10, samples: 40, statistic: sigma/mean, corners: [tt_27]}
  area: {figure: retab_driver.area_um2, max: 20000, unit: um2, stretch: true}
  energy: {figure: spike.energy_pj, cell: retab_driver, max: 1.0, unit: pJ, stretch: true}
  swing_low: {figure: swing.low_headroom_v, cell: retab_buffer, max: 0.2, unit: V, stretch: true}
  swing_high: {figure: swing.high_headroom_v, cell: retab_buffer, max: 0.2, unit: V, stretch: true}
  phase_margin: {figure: loop.phase_margin_deg, cell: retab_driver, min: 60, unit: deg, stretch: true}

goals:
  charge_spread: {value: spec.charge_most / spec.charge_least, max: 2.0}

# the project's own binding rows, also written in signoff/driver.toml
own_rows:
  presyn_charge_window: {figure: presyn.charge_fc, cell: retab_presyn, min: 200, max: 400, unit: fC}
  presyn_long_charge_window: {figure: presyn.charge_long_fc, cell: retab_presyn, min: 200, max: 400, unit: fC}
  presyn_first_charge_window: {figure: presyn.charge_first_fc, cell: retab_presyn, min: 200, max: 400, unit: fC}
  presyn_first_long_charge_window: {figure: presyn.charge_first_long_fc, cell: retab_presyn, min: 200, max: 400, unit: fC}
  presyn_pulse_width: {figure: presyn.charge_change_pct, cell: retab_presyn, max: 5, unit: "%"}
  presyn_tau: {figure: presyn.tau_us, cell: retab_presyn, max: 1.5, unit: us}
  presyn_long_tau: {figure: presyn.tau_long_us, cell: retab_presyn, max: 1.5, unit: us}
  presyn_hold_step: {figure: presyn.vsyn_step_mv, cell: retab_presyn, min: -2, max: 2, unit: mV}
  presyn_long_hold_step: {figure: presyn.vsyn_step_long_mv, cell: retab_presyn, min: -2, max: 2, unit: mV}
  presyn_charge_mismatch: {figure: presyn.charge_fc, cell: retab_presyn, max: 0.05, samples: 40, statistic: sigma/mean, corners: [tt_27]}
  presyn_pulse_width_mismatch: {figure: presyn.charge_change_pct, cell: retab_presyn, max: 5, unit: "%", samples: 40, corners: [tt_27]}
  presyn_area: {figure: retab_presyn.area_um2, cell: retab_presyn, max: 8000, unit: um2}
  buffer_static: {figure: static.supply_ua, cell: retab_buffer, max: 3.0, unit: uA, corners: [tt_27]}
  buffer_gm_control: {figure: gm.gm_change_pct, cell: retab_buffer, max: 20, unit: "%"}
  buffer_stability_light: {figure: buffer_loop.phase_margin_light_deg, cell: retab_buffer, min: 45, unit: deg}
  buffer_stability_full: {figure: buffer_loop.phase_margin_full_deg, cell: retab_buffer, min: 45, unit: deg}
  buffer_settling: {figure: step.settling_error_mv, cell: retab_buffer, min: -0.5, max: 0.5, unit: mV}
  buffer_hold_step: {figure: hold.vsyn_step_mv, cell: retab_buffer, min: -1, max: 1, unit: mV}

benches:
  spike:
    ibias_na: 100
    pulse_widths_ns: [200, 2000]
    rate_khz: 100
    first_pulse_us: 1
    second_pulse_after_us: 10
    charge: integral of the synapse 1 drain current from the falling edge to the next rising edge, less the idle current
  presyn:
    ibias_na: 100
    pulse_widths_ns: [200, 2000]
    rate_khz: 100
    first_pulse_us: 1
    second_pulse_after_us: 10
    leak_reference_na: 10
    leak_bias: PTAT stand-in, 84 mV at 27 C across a 420 kohm rppd, mirrored by 0.05
    buffer_input: buffer_input of design/driver.yaml, source on a 0.25 uA tail, drain 0.3 V below VDD
    track_ff: 1050
    track_release_ns: 10
    synapse: {device: synapse_input of design/driver.yaml, drain_share_of_vdd: 0.5}
    tau_window_us: [1, 3]
  noise:
    band_hz: [1.0e+3, 1.0e+6]
    static_input_below_vdd_v: 0.45
    budget_temp_c: 85
    bias: 50 nA PTAT at 27 C, drawn from IPTAT
    track_ff: 1050
  offset:
    samples: 40
    corner: tt_27
    static_input_below_vdd_v: 0.45
  static:
    static_input_below_vdd_v: 0.45
    idle_input: VDD, with a kit M_in on the output and its drain at mid-supply
  gm:
    range_below_vdd_v: [0.8, 0.2]
    frequency_hz: 1.0e+5
  buffer_loop:
    vsyn: VDD - V_SG(I_peak) of a kit M_in diode at the peak current
    peak_current_na: 267
    method: Middlebrook double injection at BUF
    light_load_ff: 100
    track: {resistance_ohm: 200, capacitance_ff: 1050}
  step:
    drop_v: 0.7
    fall_ns: 20
    load_ff: 100
    settle_after_ns: 180
  hold:
    pulse_width_ns: 200
    source_settling_ns: 40
    vsyn_ff: 170
    leak_na: 10
    load_ff: 100
    ramp_window_us: [1, 2]
  loop:
    vsyn: VDD - V_SG(I_peak)
    load: extracted retab_row32
  swing:
    follower_error_mv: 10
    sweep_step_mv: 5
    track_ff: 1050

ranges:
  vdd_v: [3.0, 3.6]
  temp_c: [-40, 85]
  process: [tt, ss, ff, sf, fs]
  passives: [bcs, wcs]
