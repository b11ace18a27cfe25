# Corners case of odcw corners: one corner above the kit's temperature range, one at each end of it.
corners:
  - {name: hot_above_range, process: ss, vdd: 1.60, temp: 150}
  - {name: cold_at_limit, process: ff, vdd: 1.95, temp: -40}
  - {name: hot_at_limit, process: ss, vdd: 1.60, temp: 125}
