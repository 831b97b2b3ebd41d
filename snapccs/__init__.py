"""snapccs: sky130_fd_sc_hd cells characterised in ngspice, written as NLDM and CCS Liberty."""

__version__ = "0.1.0"
