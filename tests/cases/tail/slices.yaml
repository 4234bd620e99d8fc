# a ringvco stage's tail mirror with binary slices, the other sections as in lcvco, lengths in um

spiral:
  stack: single
  style: bridged
  width: 15
  spacing: 5
  inner_diameter: 90
  turns: 4

pair_n:
  type: n
  finger_width: 5
  fingers: 30
  length: 0.13
  dummies: 2

pair_p:
  type: p
  finger_width: 5
  fingers: 30
  length: 0.13
  dummies: 2

guard_ring:
  width: 1.0
  contact_pitch: 0.36

cap_bank:
  bits: 4
  unit_width: 9.5
  unit_length: 9.5
  switch_finger_width: 4.2
  switch_fingers: 8
  switch_length: 0.13
  bias_width: 0.5
  bias_length: 66
  fixed_width: 4.95
  fixed_length: 4.95
  rows: 2

varactor:
  finger_width: 4.0
  fingers: 24
  length: 0.5

tail_mirror:
  unit_finger_width: 2.0
  unit_fingers: 2
  length: 0.5
  ratio: 6
  pattern: T3T2T3T1T3T2R303R2T3T1T3T2T3T
  dummies: 2
  reference: false
