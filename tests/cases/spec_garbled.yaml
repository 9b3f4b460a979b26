kit: ihp-sg13g2
corners: [{name: tt_27, process: tt, vdd: 3.3, temp: 27}
rows:
  charge_window: {figure: spike.charge_fc, min: 200, max: 400
