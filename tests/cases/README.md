# Test inputs written for this project

Inputs that the tests read and that were written here go in this folder.
None is needed yet: every test builds its signal in code.
