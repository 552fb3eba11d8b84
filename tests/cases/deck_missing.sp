Deck whose include is missing
.include $ROOT/tests/cases/no_such.inc
.end
