Unknown check in Icarus conditions
==================================

The logic testbench reported unknown outputs in every cycle while the printed output vector held
only zeros and ones.

Icarus Verilog 13 evaluates ``$isunknown`` of a concatenation as true inside an ``if``
condition, although the same call returns 0 in a ``$display``.

The testbenches test for x or z by reducing the output vector with XOR and comparing the result
with ``1'bx``, and the reset test counts the bits one by one.
