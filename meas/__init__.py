"""Altsen measurements: read access, sense offset and read static noise margin.

Each module is run from the project's root as ``python3 -m meas.NAME ARGS``. It reads ngspice
``wrdata`` files (written with ``set wr_singlescale`` and ``set wr_vecnames``), prints its figures
as ``name = number`` lines on stdout, and exits non-zero with a message on stderr when a file or a
column is missing, a line can't be parsed, the data are not finite, or there is too little data to
measure. A figure that could not be measured is never printed as a number.
"""
