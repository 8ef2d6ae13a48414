# Start-up device outside the model bins at ss

Cause: A start-up PMOS of W=0.42 L=20 fell into a model bin with a negative Pclm, a fatal error at ss only.

Fix: The device is W=0.5 L=16.
