Outer deck for the deck writer
.include $ROOT/tests/cases/deck_inner.inc
.include $ROOT/spice/sar_core.spice
.model ctrl d_cosim simulation="$ROOT/build/ctrl.so"
.end
