Secant search across two firings did not settle
===============================================

The first integrator bench fired the comparator twice after each sharing and took the two firings as
the two points of a secant.
The search wandered by several millivolts from one run to the next.
The second firing sees a different C3 and a different comparator history from the first, so the two
points did not lie on one curve.
The bench now fires once after each sharing at the balance point under test and keeps the previous
run's point as the second secant point.
The search settles to well under 1 uV in seven runs.
