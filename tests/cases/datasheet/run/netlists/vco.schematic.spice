* vco
