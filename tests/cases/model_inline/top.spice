top of the deck
.include child.spice
.include skipped.spice
.model x d_cosim simulation="$ROOT/build/x.so"
.end
