"""Product code of the ishkar-watt macro: readings, trim, loop gain and the behavioural model."""
