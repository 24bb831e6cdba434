"""Edge-by-edge model of the velspur loop."""
