# Lets pytest import the bayneut package from the project's root.
