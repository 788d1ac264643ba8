[loop_core
arrays = 1
