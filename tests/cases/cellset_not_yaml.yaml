# cellset.yaml cut off inside a flow mapping: not YAML
cells:
  odcw_dfsr_1:
    netlist: cells/odcw_dfsr_1.spice
    ports: [CLK, D, RESET_B, SET_B, VGND, VNB, VPB, VPWR, Q, Q_N
    arcs:
      - {class: clock_pulse, pin: CLK, sense: high
