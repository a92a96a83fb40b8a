"""idle-keeper: a generator of domino standard cells for SKY130 (sky130A)."""
