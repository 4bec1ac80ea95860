"""duty-drift: NBTI-aged Liberty models of I/O pad macros from the project's own ngspice runs."""
