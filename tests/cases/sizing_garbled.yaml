presyn:
  mirror: {model: pmos, w: 20, l: 1, fingers: 4, units: 10
  hold: [w: 1
