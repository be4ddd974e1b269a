# Synthetic model files

The files `model/CORNER/model.json` are written by `python3 tests/cases/datasheet/synthetic_model.py`
and are committed with it. They follow the layout that the model bench writes, with made-up
figures and curves, so that the datasheet can be tested before a run of the model bench exists.
No figure in them comes from a simulation.
