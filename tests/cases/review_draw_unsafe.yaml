# Five drawn points of the review at tt_025C_1v80 where the first landing's tables were unsafe:
# the written value plus res + 5 ps still failed. Slews in ns (related, constrained).
points:
  - {cell: odcw_dfsr_1, arc: removal/RESET_B, slews: [0.8035, 0.1063]}
  - {cell: odcw_dfsr_1, arc: removal/RESET_B, slews: [0.3275, 0.7153]}
  - {cell: odcw_dfsr_1, arc: removal/RESET_B, slews: [1.1226, 0.3337]}
  - {cell: odcw_dfsr_1, arc: recovery/SET_B, slews: [0.0264, 0.074]}
  - {cell: odcw_dfsr_1, arc: recovery/SET_B, slews: [0.0151, 0.223]}
