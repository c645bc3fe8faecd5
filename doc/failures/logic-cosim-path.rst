Compiled logic path in d_cosim
==============================

A plain ngspice run of the d_cosim deck with ``sim_args=["$ROOT/build/rtl/sar_control.vvp"]``
printed ``$root/build/rtl/sar_control.vvp: Unable to open input file`` and still exited with
status 0, with every logic output left at its initial value.

ngspice neither expands environment variables in a model parameter nor keeps the case of a quoted
string on a ``.model`` line. The signoff command resolves ``$ROOT`` in ``sim_args`` itself, links
the compiled file into the run folder and passes the link, and it fails the run when the file is
missing.

Decks that signoff runs keep ``$ROOT/build/rtl/sar_control.vvp``. A plain ngspice run outside
signoff needs the absolute path written in lower case, and its log must be searched for
"Unable to open", because the exit status does not report it.
