"""knit-regs: memory-oriented standard cells for a short SKY130 row."""
