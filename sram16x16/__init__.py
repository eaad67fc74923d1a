"""Product code of sram16x16: the trim procedure, its tester and the margin measurements."""
