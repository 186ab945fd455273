* child
r1 a b 1k
.end
