Project paths in the command benches' decks
===========================================

The agreement bench runs the ns_sine deck itself, through the corner's header and netlists, where
signoff would run it as a plain deck. Its first run at tt converted nothing ("valid never rose").
The deck includes adc/colshape.spice by ``$ROOT``, and that file names the logic's compiled model
as ``$ROOT/build/rtl/sar_control.vvp``. Only the deck's own lines had ``$ROOT`` replaced, and ngspice
read the included file's path as the lower-case word ``$root``, so d_cosim found no model and the
logic never ran.

model/extract.py now copies every file that a deck includes by ``$ROOT`` into the deck, with
``$ROOT`` resolved in it too, and stops with an error when such a file is missing.
``tests/test_extract.py`` checks both.
