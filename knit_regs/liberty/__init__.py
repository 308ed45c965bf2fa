"""Liberty: the writer of our libraries and a reader of them (and of the kit's)."""
