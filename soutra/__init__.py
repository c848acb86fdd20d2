# Soutra support code
