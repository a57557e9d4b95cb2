* header for tests that stop before ngspice loads a model
