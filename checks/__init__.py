"""AGIL sign-off checks: each module judges one gate or figure."""
