* ward-stack test model library (tests/test_sweep.py): an empty tt section, so that decks/*.sp rendered for the
* ideal stand-in cell of sweep_ideal_nand2.spice load no kit models.
.lib tt
.endl tt
