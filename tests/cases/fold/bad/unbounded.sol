Model status
Unbounded

# Primal solution values
None
