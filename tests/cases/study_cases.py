# ----------------------------------------------------------------------------
# study_cases.py    Answer files and logs of the .op study
# ----------------------------------------------------------------------------

# The answer file of a point at tt, 27 C, 3.3 V and codes 8,4, as ngspice 45 wrote it
ANSWER = """v(vref) = 1.173828e+00
Total iterations = 569

Transient iterations = 0
"""

# Each case damages the good answer in one way, and each must be refused
GARBLED = {
    "empty":              "",
    "no_vref":            "Total iterations = 569\n\nTransient iterations = 0\n",
    "no_iterations":      "v(vref) = 1.173828e+00\n",
    "vref_cut_off":       "v(vref) = 1.17x\nTotal iterations = 569\n",
    "vref_nan":           "v(vref) = nan\nTotal iterations = 569\n",
    "iterations_cut_off": "v(vref) = 1.173828e+00\nTotal iterations = 5.6\n",
    "two_vrefs":          "v(vref) = 1.173828e+00\nv(vref) = 1.2\nTotal iterations = 569\n",
    "foreign_line":       "v(vref) = 1.173828e+00\nTotal iterations = 569\nError: no such vector\n",
    "binary_noise":       "v(vref) = \x00\x17\x8f\nTotal iterations = 569\n",
}

# Log lines of OP_SOLVER's stages, in the order ngspice prints them
GMIN_LOG = """Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 1
"""

TRANSIENT_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""
