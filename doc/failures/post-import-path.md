# Post scripts could not import the measurement code

Cause: signoff runs `python3 benches/X.py` from the project root, so Python puts benches/ on the path and `import kotlane` fails.

Fix: The post commands in the configuration set PYTHONPATH to the project root.
