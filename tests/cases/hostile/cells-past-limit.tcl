# A deliberate hostile hand-in, made by a test in a copy.
# breaks: a chain of 17 cells, one past the limit
# items: height
# expect: height zero *hierarchy holds more than 16 cells*
chain 16
