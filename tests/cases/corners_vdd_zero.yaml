# corners.yaml with a corner of vdd 0 V
corners:
  - {name: tt_025C_0v00, process: tt, vdd: 0, temp: 25}
