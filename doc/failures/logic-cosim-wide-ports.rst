Wide ports break the d_cosim library
====================================

The first d_cosim wrapper gave the logic one 60-bit input vector and one 88-bit output
vector. The library did not build: ngspice's Verilator shim expands every port through a
four-argument macro, and Verilator describes a port wider than 64 bits with five, so
``verilator_shim.cpp`` failed to compile. The shim also sets and reads port bits with
``1 << n`` on an ``int``, so a 60-bit port would have lost every bit above 31 even if it
had built. Note that ``ngspice vlnggen`` still exits with status 0 after such a failure.

The wrapper now splits the vectors into words of at most 30 bits (two input words, four
output words), all of the same C type, so Verilator keeps their declared order. The
``cosim`` make target checks that a library was written and that the generated port
lists match that order, and fails otherwise. The failure was shown by the first
``vlnggen`` build of the wrapper, and the fix by ``make cosim`` and the smoke deck
``tests/cases/cosim_smoke.sp`` at tt, ss_cold and ff_hot.
