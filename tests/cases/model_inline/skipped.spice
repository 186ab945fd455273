.subckt skipped a
.ends
