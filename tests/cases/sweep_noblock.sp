* ward-stack test template (tests/test_sweep.py) for @CELL@ with no point block
.control
alterparam x=@X@
quit
.endc
.end
