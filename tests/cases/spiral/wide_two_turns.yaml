# wide lines, two turns

spiral:
  stack: single
  style: bridged
  width: 20
  spacing: 6
  inner_diameter: 70
  turns: 2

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
