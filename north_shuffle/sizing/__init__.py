"""Multi-corner sizing of the op-amp with Optuna and batch ngspice"""
