# ----------------------------------------------------------------------------
# study_cases.py    Logs and point files of the .op study
# ----------------------------------------------------------------------------

# First attempt at tt, 27 C, 3.3 V and codes 8,4, as ngspice 45 logged it
FIRST_LOG = """Note: No compatibility mode selected!

Circuit: * study-op point tt 27 c 3.3 v 8,4

hoptrim point 0 begin
Reset re-loads circuit * study-op point tt 27 c 3.3 v 8,4

Circuit: * study-op point tt 27 c 3.3 v 8,4

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping

The temperature limiting function received NaN.
Please check your power dissipation and improve your heat sink Rth!
    This message will be shown only once.

Note: Dynamic gmin stepping completed

No. of Data Rows : 1
Total iterations = 351
hoptrim point 0 end
ngspice-45 done
"""

# Failed first attempt at ss_cold, 27 C, 2.7 V and codes 8,4, without the node table
FAILED_LOG = """Note: No compatibility mode selected!

Circuit: * study-op point ss_cold 27 c 2.7 v 8,4

hoptrim point 0 begin
Reset re-loads circuit * study-op point ss_cold 27 c 2.7 v 8,4

Circuit: * study-op point ss_cold 27 c 2.7 v 8,4

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping

The temperature limiting function received NaN.
Please check your power dissipation and improve your heat sink Rth!
    This message will be shown only once.

Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: singular matrix:  check node xdut.xstring.r6s_1
Warning: singular matrix:  check node n.xdut.xr3_2.nr1#i1
Warning: True gmin stepping failed
Error: The operating point could not be simulated successfully.
    Any of the following steps may fail.!

DC solution failed -

doAnalyses: Too many iterations without convergence

op simulation(s) aborted
Total iterations = 2916
Warning from checkvalid: vector vref is not available or has zero length.
Error: RHS "v(vref)" invalid
hoptrim point 0 end
ngspice-45 done
"""

# Second attempt at the same point under OP_RETRY
RETRY_LOG = """Note: No compatibility mode selected!

Circuit: * study-op point ss_cold 27 c 2.7 v 8,4

hoptrim point 0 begin
Reset re-loads circuit * study-op point ss_cold 27 c 2.7 v 8,4

Circuit: * study-op point ss_cold 27 c 2.7 v 8,4

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping

The temperature limiting function received NaN.
Please check your power dissipation and improve your heat sink Rth!
    This message will be shown only once.

Note: Dynamic gmin stepping completed

No. of Data Rows : 1
Total iterations = 246
hoptrim point 0 end
ngspice-45 done
"""

# Point files that wrdata wrote after a converged and after a failed attempt
POINTS        = " 0.00000000e+00  1.17059077e+00 \n"
FAILED_POINTS = " 0.00000000e+00  0.00000000e+00 \n"

BANNER = "******\n** ngspice-45 : Circuit level simulation program\n"

# Each case damages the good first attempt's log in one way, and each must be refused
GARBLED_LOGS = {
    "empty":              "",
    "no_markers":         FIRST_LOG.replace("hoptrim point 0 begin\n", "")
                                   .replace("hoptrim point 0 end\n", ""),
    "no_end_marker":      FIRST_LOG.replace("hoptrim point 0 end\n", ""),
    "markers_reversed":   FIRST_LOG.replace("point 0 begin", "point 0 BEGIN")
                                   .replace("point 0 end", "point 0 begin")
                                   .replace("point 0 BEGIN", "point 0 end"),
    "another_point":      FIRST_LOG.replace("point 0", "point 1"),
    "no_iterations":      FIRST_LOG.replace("Total iterations = 351\n", ""),
    "iterations_cut_off": FIRST_LOG.replace("Total iterations = 351", "Total iterations = 3.5"),
    "two_counts":         FIRST_LOG.replace("Total iterations = 351",
                                            "Total iterations = 351\nTotal iterations = 351"),
    "count_outside":      FIRST_LOG.replace("Total iterations = 351\nhoptrim point 0 end",
                                            "hoptrim point 0 end\nTotal iterations = 351"),
    "binary_noise":       FIRST_LOG.replace("Total iterations = 351", "Total iterations = \x00\x17"),
}

# Each case damages the good point file in one way, and each must be refused
GARBLED_POINTS = {
    "empty":        "",
    "vref_cut_off": " 0.00000000e+00  1.17x\n",
    "vref_nan":     " 0.00000000e+00  nan\n",
    "no_vref":      " 0.00000000e+00\n",
    "two_rows":     POINTS + POINTS,
    "binary_noise": " 0.00000000e+00  \x00\x17\x8f\n",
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

