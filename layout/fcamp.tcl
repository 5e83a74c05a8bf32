source [file join [file dirname [info script]] lib.tcl]

lay::generate {
    # nmos, from the bottom
    lay::row mirror n {MB11 MB10 MB14 MB15 MB16 MPD3 MPD2 MPD4 MPD5 MPD6 | M10+M11}
    lay::row cascode n {M8+M9 | M8P+M9P}
    lay::row input n {MB17 MB5 M3/2 MB1 M3 MB2 | M1+M2}

    # pmos
    lay::row source p {M4+M5}
    lay::row cascode p {M6+M7 | MB6 MB12 MB13 MB18 MB19 MB20 MPD1 MPD7 MPD8 MPD9}
    lay::row protect p {M6P+M7P | MB3 MB4 MB7 MB8 MB9}

    lay::ports {
        vdd top power
        vss bottom ground
        inp bottom signal
        inn bottom signal
        out top signal
        ibias bottom signal
        pd bottom signal
    }
}
