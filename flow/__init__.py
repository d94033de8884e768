"""The sequencer's OpenROAD flow and the reading of its reports."""
