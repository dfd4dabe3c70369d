Model status
Optimal

# Primal solution values
Feasible
Objective 4
# Columns 2
l_0_4 1
l_0_2 one
