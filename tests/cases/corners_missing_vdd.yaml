# corners.yaml whose second corner lacks `vdd`
corners:
  - {name: tt_025C_1v80, process: tt, vdd: 1.80, temp: 25}
  - {name: hot_low_supply, process: ss, temp: 125}
