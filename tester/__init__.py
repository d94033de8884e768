"""The production tester's reading of pedestal and gain through the charge-injection test mode."""
