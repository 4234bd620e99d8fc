# narrow lines at the TopMetal2 minimum space, three turns

spiral:
  stack: strapped
  style: bridged
  width: 5
  spacing: 2
  inner_diameter: 40
  turns: 3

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
