# Bench deck generators
