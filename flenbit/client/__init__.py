"""A real client of the register-file macro: synthesis, place and route, sign-off (issue 12)."""
