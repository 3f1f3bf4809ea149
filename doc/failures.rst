.. ==========================================================================
..  failures.rst   design failures met, with cause and fix
.. ==========================================================================

===============
Design failures
===============

Each entry is a failure that a bench or run showed during design, with its
cause and the fix that is now in the circuit or the bench.

