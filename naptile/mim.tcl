# mim

namespace eval naptile::mim {}
