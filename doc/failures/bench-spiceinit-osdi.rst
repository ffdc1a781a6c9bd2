Compiled model missing from a command bench
===========================================

The model bench's first model deck stopped on "Unknown model type anise_pg".
``signoff`` loads the compiled model through a ``.spiceinit`` in the folder
named by ``SPICE_USERINIT_DIR``, and ngspice reads a ``.spiceinit`` in the run
folder in its place. Every command bench writes its own ``.spiceinit`` into the
run folder, so the ``osdi`` line was lost. Plain decks were not affected.

The command benches now copy the lines of the file in ``SPICE_USERINIT_DIR``
ahead of their own, and fail when that variable names a folder without the
file.
