"""EUCLOS loss-of-signal detector: measurement code for the benches, and (later) the behavioural model."""
