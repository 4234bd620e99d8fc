- spiral
- pair_n
